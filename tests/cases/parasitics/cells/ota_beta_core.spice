* ota_beta_core with one capacitor off the listed nets
.subckt ota_beta_core
Cw0 inner vss 1f
.ends
