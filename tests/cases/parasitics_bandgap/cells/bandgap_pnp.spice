* bandgap_pnp: e1 is na
.subckt bandgap_pnp e1 e8 b sub
Cw0 e1 sub 5f
.ends
