* three nodes to a subcircuit of four ports
.subckt leg d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=1
.ends leg
x1 out in 0 leg
