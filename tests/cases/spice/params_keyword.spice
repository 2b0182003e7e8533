* subcircuit parameters after params:
.subckt leg d g s params: w=1
XM1 d g s s sky130_fd_pr__nfet_01v8 L=0.5 W={w}
.ends leg
x1 out in 0 leg params: w=2
