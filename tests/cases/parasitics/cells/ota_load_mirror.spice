* ota_load_mirror: ref is d1, out is v1
.subckt ota_load_mirror ref out vss
Cw0 out__y1 vss 10f
Cw1 ref__y2 vss 15f
.ends
