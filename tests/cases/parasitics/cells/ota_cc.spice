* ota_cc with one capacitor off the listed nets
.subckt ota_cc
Cw0 inner vss 1f
.ends
