* bandgap_mirror: g is pg
.subckt bandgap_mirror g da db do vdd vss
Cw0 g vdd 20f
.ends
