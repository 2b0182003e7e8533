* a kit MOSFET given three nodes
XM1 out in 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1
