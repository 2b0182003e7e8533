* a subcircuit without .ends
.subckt leg d g s
XM1 d g s s sky130_fd_pr__nfet_01v8 L=0.5 W=1
x1 out in 0 leg
