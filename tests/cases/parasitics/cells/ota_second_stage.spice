* ota_second_stage
.subckt ota_second_stage out v1 nc g9 vss
Cw0 nc vss 3f
Cw1 v1 out 2f
Cw2 out vss 10f
.ends
