* bandgap_startup: gate is pg
.subckt bandgap_startup vref gate pull vdd vss
Cw0 gate vss 3f
.ends
