* ota_input_pair: da is d1, db is v1
.subckt ota_input_pair ga gb da db tail vss
Cw0 db__x1 vss 20f
Cw1 da__x2 db__x3 5f
Cw2 tail__x4 vss 40f
Cw3 ga__x5 db__x6 0.5f
.ends
