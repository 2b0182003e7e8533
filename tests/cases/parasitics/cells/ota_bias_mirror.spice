* ota_bias_mirror with one capacitor off the listed nets
.subckt ota_bias_mirror
Cw0 inner vss 1f
.ends
