* ota_rc with one capacitor off the listed nets
.subckt ota_rc
Cw0 inner vss 1f
.ends
