* ota_startup with one capacitor off the listed nets
.subckt ota_startup
Cw0 inner vss 1f
.ends
