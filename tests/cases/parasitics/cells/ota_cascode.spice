* ota_cascode with one capacitor off the listed nets
.subckt ota_cascode
Cw0 inner vss 1f
.ends
