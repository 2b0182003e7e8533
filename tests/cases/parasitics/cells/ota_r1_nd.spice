* ota_r1_nd with one capacitor off the listed nets
.subckt ota_r1_nd
Cw0 inner vss 1f
.ends
