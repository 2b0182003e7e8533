* a subcircuit defined twice
.subckt leg d g s
XM1 d g s s sky130_fd_pr__nfet_01v8 L=0.5 W=1
.ends leg
.subckt leg d g s
XM2 d g s s sky130_fd_pr__pfet_01v8 L=0.5 W=1
.ends leg
x1 out in 0 leg
