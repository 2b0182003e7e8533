* small_matched: 2 resistors of sky130_fd_pr__res_xhigh_po_0p69 0.69/2 units interleaved in 3 rows of 5, a dummy at each row end
.subckt small_matched p_a p_b q_a q_t q_b vss
Xp_1 p_a p_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xp_2 p_1 p_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xp_3 p_2 p_b vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xq_1 q_a q_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xq_2 q_1 q_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xq_3 q_2 q_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xq_4 q_3 q_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xq_5 q_4 q_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xq_6 q_5 q_t vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xq_7 q_t q_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xq_8 q_7 q_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xq_9 q_8 q_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xq_10 q_9 q_b vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xdummy_r0c0 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xdummy_r0c3 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xdummy_r0c6 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xdummy_r1c0 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xdummy_r1c6 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xdummy_r2c0 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xdummy_r2c3 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=2
Xdummy_r2c6 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=2
.ends small_matched
