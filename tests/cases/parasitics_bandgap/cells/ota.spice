* ota: inn is ta, inp is tb and out is pg in the bandgap
.subckt ota vdd vss inp inn out
Cw0 inn vss 3f
Cw1 inp vss 2f
Cw2 out vss 20f
Cw3 inn inp 1f
Cw4 out inner 5f
.ends
