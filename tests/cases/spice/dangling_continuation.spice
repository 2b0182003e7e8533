* a continuation with nothing before it
+ L=0.5 W=1
XM1 out in 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1
