* bandgap, a small extracted block for the parasitic study's tests
.subckt bandgap vdd vss vref
Rw0 ta__a1 ta__a2 3.5
Cw0 ta__a1 vss 10f
Cw1 ta__a2 vss__x 4f
Cw2 tb__b1 vss 12f
Cw3 na__c1 vss 100f
Cw4 nb__d1 vss 8f
Cw5 pg__e1 vss 60f
Cw6 pg__e1 ta__a1 0.002f
Cw7 tb__b1 pg__e2 3e-18
Cw8 vdd ta__a2 0.05f
Cw9 tb__b1 vdd__v 0.07f
Cw10 ta__a1 tb__b1 5f
Cw11 ta__a1 ta__a2 50f
Cw12 xota_n1 pg 7f
.ends
