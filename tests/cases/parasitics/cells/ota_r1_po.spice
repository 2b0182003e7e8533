* ota_r1_po with one capacitor off the listed nets
.subckt ota_r1_po
Cw0 inner vss 1f
.ends
