* bandgap_ca: top is na
.subckt bandgap_ca top bottom vss
Cw0 top vss 40f
.ends
