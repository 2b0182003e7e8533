* bandgap_ct, placed twice: top on ta and bottom on na, then top on tb and bottom on nb
.subckt bandgap_ct top bottom vss
Cw0 bottom top 2f
Cw1 top vss 1f
.ends
