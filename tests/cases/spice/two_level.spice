* two-level hierarchy
.subckt inner a b vss
XM1 a b vss 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
.ends inner

.subckt outer in out vdd vss
XM1 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2
+ nf=1 m=1
x2 out mid vss inner
XR1 mid vss vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
.ends outer

x1 a b vdd 0 outer
.control
x9 nowhere missing_cell
op
.endc
