* bias cell resistors
.subckt bias vdd vss pb nb
XR1 pb r1a vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
XR2 r1a nb vss sky130_fd_pr__res_xhigh_po_0p69
+ L=30 mult=1 m=1
XR3 nb vss vss sky130_fd_pr__res_generic_nd W=1 L=10 mult=1 m=1
XR4 pb vss vss sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
* XR5 pb vss vss sky130_fd_pr__res_xhigh_po_0p69 L=30
XM1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 mult=1 m=1
.ends bias
