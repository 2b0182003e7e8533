* bandgap_resistors: r2a_t is ta, r4a_a is da, r2b_t is tb, r2a_a is na
.subckt bandgap_resistors r1_a r1_b r2a_a r2a_t r2a_b r2b_a r2b_t r2b_b r3_a r3_b r4a_a r4a_b r4b_a r4b_b vss
Cw0 r2a_t r4a_a 0.5f
Cw1 r2b_t vss 1.5f
Cw2 r2a_a vss 30f
.ends
