v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTIA amplifier: two-stage Miller OTA in weak inversion with its K = 4 beta-multiplier bias} -2400 -760 0 0 0.5 0.5 {}
T {Every pfet current source is a unit of M44 (200/1, nf = 10): M33, M12 one each, M5 six, M7 nine.
M9's gate comes from M10 on M6R, the replica of M6 at M6's current density, so Rz tracks 1/gm6.
R1 is res_xhigh_po in series with res_generic_nd, whose positive coefficient flattens Iref over temperature.} -2400 -700 0 0 0.3 0.3 {}
T {start-up} -2160 -500 0 0 0.4 0.4 {}
T {beta multiplier} -1760 -500 0 0 0.4 0.4 {}
T {first stage} -820 -500 0 0 0.4 0.4 {}
T {second stage and zero nulling} 100 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -2380 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -2380 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -2380 -540 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -2380 -510 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -2380 -480 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} -2000 -400 0 0 {name=M21 W=1 L=0.5 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} -1980 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -2020 -400 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -1980 -370 0 1 {name=l3 lab=su}
C {devices/lab_pin.sym} -1980 -400 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2150 -300 0 0 {name=C21 W=10 L=10 MF=1 model=cap_mim_m3_1}
C {devices/lab_pin.sym} -2150 -330 0 0 {name=l5 lab=su}
C {devices/lab_pin.sym} -2150 -270 0 0 {name=l6 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -2000 -200 0 0 {name=M23 W=0.42 L=8 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} -1980 -230 0 1 {name=l7 lab=su}
C {devices/lab_pin.sym} -2020 -200 0 0 {name=l8 lab=n1}
C {devices/lab_pin.sym} -1980 -170 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -1980 -200 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1850 -300 0 0 {name=M24 W=1 L=1 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} -1830 -330 0 1 {name=l11 lab=pb}
C {devices/lab_pin.sym} -1870 -300 0 0 {name=l12 lab=su}
C {devices/lab_pin.sym} -1830 -270 0 1 {name=l13 lab=n1}
C {devices/lab_pin.sym} -1830 -300 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1700 -400 0 0 {name=M33 W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} -1680 -430 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -1720 -400 0 0 {name=l16 lab=pb}
C {devices/lab_pin.sym} -1680 -370 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} -1680 -400 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -400 0 0 {name=M44 W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} -1480 -430 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -1520 -400 0 0 {name=l20 lab=pb}
C {devices/lab_pin.sym} -1480 -370 0 1 {name=l21 lab=pb}
C {devices/lab_pin.sym} -1480 -400 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1700 -200 0 0 {name=M11 W=20 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} -1680 -230 0 1 {name=l23 lab=n1}
C {devices/lab_pin.sym} -1720 -200 0 0 {name=l24 lab=n1}
C {devices/lab_pin.sym} -1680 -170 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} -1680 -200 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -200 0 0 {name=M22a W=20 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} -1480 -230 0 1 {name=l27 lab=pb}
C {devices/lab_pin.sym} -1520 -200 0 0 {name=l28 lab=n1}
C {devices/lab_pin.sym} -1480 -170 0 1 {name=l29 lab=nr}
C {devices/lab_pin.sym} -1480 -200 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1360 -200 0 0 {name=M22b W=20 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} -1340 -230 0 1 {name=l31 lab=pb}
C {devices/lab_pin.sym} -1380 -200 0 0 {name=l32 lab=n1}
C {devices/lab_pin.sym} -1340 -170 0 1 {name=l33 lab=nr}
C {devices/lab_pin.sym} -1340 -200 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1220 -200 0 0 {name=M22c W=20 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} -1200 -230 0 1 {name=l35 lab=pb}
C {devices/lab_pin.sym} -1240 -200 0 0 {name=l36 lab=n1}
C {devices/lab_pin.sym} -1200 -170 0 1 {name=l37 lab=nr}
C {devices/lab_pin.sym} -1200 -200 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1080 -200 0 0 {name=M22d W=20 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} -1060 -230 0 1 {name=l39 lab=pb}
C {devices/lab_pin.sym} -1100 -200 0 0 {name=l40 lab=n1}
C {devices/lab_pin.sym} -1060 -170 0 1 {name=l41 lab=nr}
C {devices/lab_pin.sym} -1060 -200 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} -1560 -20 0 0 {name=R1a1 L=10 model=res_xhigh_po_0p69}
C {devices/lab_pin.sym} -1560 -50 0 1 {name=lr1 lab=nr}
C {devices/lab_pin.sym} -1560 10 0 1 {name=lr2 lab=nr1}
C {devices/lab_pin.sym} -1580 -20 0 0 {name=lr3 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} -1500 -20 0 0 {name=R1a2 L=10 model=res_xhigh_po_0p69}
C {devices/lab_pin.sym} -1500 -50 0 1 {name=lr4 lab=nr1}
C {devices/lab_pin.sym} -1500 10 0 1 {name=lr5 lab=nr2}
C {devices/lab_pin.sym} -1520 -20 0 0 {name=lr6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} -1440 -20 0 0 {name=R1a3 L=10 model=res_xhigh_po_0p69}
C {devices/lab_pin.sym} -1440 -50 0 1 {name=lr7 lab=nr2}
C {devices/lab_pin.sym} -1440 10 0 1 {name=lr8 lab=nm}
C {devices/lab_pin.sym} -1460 -20 0 0 {name=lr9 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} -1560 120 0 0 {name=R1b1 W=0.42 L=59 model=res_generic_nd}
C {devices/lab_pin.sym} -1560 90 0 1 {name=lr10 lab=nm}
C {devices/lab_pin.sym} -1560 150 0 1 {name=lr11 lab=nd1}
C {devices/lab_pin.sym} -1580 120 0 0 {name=lr12 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} -1500 120 0 0 {name=R1b2 W=0.42 L=59 model=res_generic_nd}
C {devices/lab_pin.sym} -1500 90 0 1 {name=lr13 lab=nd1}
C {devices/lab_pin.sym} -1500 150 0 1 {name=lr14 lab=nd2}
C {devices/lab_pin.sym} -1520 120 0 0 {name=lr15 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} -1440 120 0 0 {name=R1b3 W=0.42 L=59 model=res_generic_nd}
C {devices/lab_pin.sym} -1440 90 0 1 {name=lr16 lab=nd2}
C {devices/lab_pin.sym} -1440 150 0 1 {name=lr17 lab=nd3}
C {devices/lab_pin.sym} -1460 120 0 0 {name=lr18 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} -1380 120 0 0 {name=R1b4 W=0.42 L=59 model=res_generic_nd}
C {devices/lab_pin.sym} -1380 90 0 1 {name=lr19 lab=nd3}
C {devices/lab_pin.sym} -1380 150 0 1 {name=lr20 lab=nd4}
C {devices/lab_pin.sym} -1400 120 0 0 {name=lr21 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} -1320 120 0 0 {name=R1b5 W=0.42 L=59 model=res_generic_nd}
C {devices/lab_pin.sym} -1320 90 0 1 {name=lr22 lab=nd4}
C {devices/lab_pin.sym} -1320 150 0 1 {name=lr23 lab=nd5}
C {devices/lab_pin.sym} -1340 120 0 0 {name=lr24 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} -1560 240 0 0 {name=R1b6 W=0.42 L=59 model=res_generic_nd}
C {devices/lab_pin.sym} -1560 210 0 1 {name=lr25 lab=nd5}
C {devices/lab_pin.sym} -1560 270 0 1 {name=lr26 lab=nd6}
C {devices/lab_pin.sym} -1580 240 0 0 {name=lr27 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} -1500 240 0 0 {name=R1b7 W=0.42 L=59 model=res_generic_nd}
C {devices/lab_pin.sym} -1500 210 0 1 {name=lr28 lab=nd6}
C {devices/lab_pin.sym} -1500 270 0 1 {name=lr29 lab=nd7}
C {devices/lab_pin.sym} -1520 240 0 0 {name=lr30 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} -1440 240 0 0 {name=R1b8 W=0.42 L=59 model=res_generic_nd}
C {devices/lab_pin.sym} -1440 210 0 1 {name=lr31 lab=nd7}
C {devices/lab_pin.sym} -1440 270 0 1 {name=lr32 lab=nd8}
C {devices/lab_pin.sym} -1460 240 0 0 {name=lr33 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} -1380 240 0 0 {name=R1b9 W=0.42 L=59 model=res_generic_nd}
C {devices/lab_pin.sym} -1380 210 0 1 {name=lr34 lab=nd8}
C {devices/lab_pin.sym} -1380 270 0 1 {name=lr35 lab=nd9}
C {devices/lab_pin.sym} -1400 240 0 0 {name=lr36 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} -1320 240 0 0 {name=R1b10 W=0.42 L=59 model=res_generic_nd}
C {devices/lab_pin.sym} -1320 210 0 1 {name=lr37 lab=nd9}
C {devices/lab_pin.sym} -1320 270 0 1 {name=lr38 lab=vss}
C {devices/lab_pin.sym} -1340 240 0 0 {name=lr39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 -400 0 0 {name=M5a W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} -780 -430 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l50 lab=pb}
C {devices/lab_pin.sym} -780 -370 0 1 {name=l51 lab=tail}
C {devices/lab_pin.sym} -780 -400 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -660 -400 0 0 {name=M5b W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} -640 -430 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} -680 -400 0 0 {name=l54 lab=pb}
C {devices/lab_pin.sym} -640 -370 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} -640 -400 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -520 -400 0 0 {name=M5c W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} -500 -430 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} -540 -400 0 0 {name=l58 lab=pb}
C {devices/lab_pin.sym} -500 -370 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} -500 -400 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -380 -400 0 0 {name=M5d W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} -360 -430 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -400 -400 0 0 {name=l62 lab=pb}
C {devices/lab_pin.sym} -360 -370 0 1 {name=l63 lab=tail}
C {devices/lab_pin.sym} -360 -400 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -240 -400 0 0 {name=M5e W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} -220 -430 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -260 -400 0 0 {name=l66 lab=pb}
C {devices/lab_pin.sym} -220 -370 0 1 {name=l67 lab=tail}
C {devices/lab_pin.sym} -220 -400 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 -400 0 0 {name=M5f W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} -80 -430 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l70 lab=pb}
C {devices/lab_pin.sym} -80 -370 0 1 {name=l71 lab=tail}
C {devices/lab_pin.sym} -80 -400 0 1 {name=l72 lab=vdd}
C {xschem/ota_input_pair.sym} -400 -150 0 0 {name=xpair}
C {devices/lab_pin.sym} -500 -190 0 0 {name=l73 lab=inn}
C {devices/lab_pin.sym} -500 -110 0 0 {name=l74 lab=inp}
C {devices/lab_pin.sym} -300 -190 0 1 {name=l75 lab=d1}
C {devices/lab_pin.sym} -300 -110 0 1 {name=l76 lab=v1}
C {devices/lab_pin.sym} -400 -270 0 0 {name=l77 lab=tail}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -250 100 0 0 {name=M3 W=37 L=16 nf=2 model=nfet_01v8}
C {devices/lab_pin.sym} -230 70 0 1 {name=l79 lab=d1}
C {devices/lab_pin.sym} -270 100 0 0 {name=l80 lab=d1}
C {devices/lab_pin.sym} -230 130 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} -230 100 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -50 100 0 0 {name=M4 W=37 L=16 nf=2 model=nfet_01v8}
C {devices/lab_pin.sym} -30 70 0 1 {name=l83 lab=v1}
C {devices/lab_pin.sym} -70 100 0 0 {name=l84 lab=d1}
C {devices/lab_pin.sym} -30 130 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} -30 100 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M6 W=34.2 L=1 nf=9 model=nfet_01v8}
C {devices/lab_pin.sym} 320 70 0 1 {name=l87 lab=out}
C {devices/lab_pin.sym} 280 100 0 0 {name=l88 lab=v1}
C {devices/lab_pin.sym} 320 130 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M7a W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l92 lab=pb}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l93 lab=out}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 -400 0 0 {name=M7b W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} 260 -430 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l96 lab=pb}
C {devices/lab_pin.sym} 260 -370 0 1 {name=l97 lab=out}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 -400 0 0 {name=M7c W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 360 -400 0 0 {name=l100 lab=pb}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l101 lab=out}
C {devices/lab_pin.sym} 400 -400 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -400 0 0 {name=M7d W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} 540 -430 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l104 lab=pb}
C {devices/lab_pin.sym} 540 -370 0 1 {name=l105 lab=out}
C {devices/lab_pin.sym} 540 -400 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 -400 0 0 {name=M7e W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} 680 -430 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l108 lab=pb}
C {devices/lab_pin.sym} 680 -370 0 1 {name=l109 lab=out}
C {devices/lab_pin.sym} 680 -400 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M7f W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l112 lab=pb}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l113 lab=out}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 -400 0 0 {name=M7g W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} 960 -430 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l116 lab=pb}
C {devices/lab_pin.sym} 960 -370 0 1 {name=l117 lab=out}
C {devices/lab_pin.sym} 960 -400 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -400 0 0 {name=M7h W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l120 lab=pb}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=l121 lab=out}
C {devices/lab_pin.sym} 1100 -400 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -400 0 0 {name=M7i W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} 1240 -430 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1200 -400 0 0 {name=l124 lab=pb}
C {devices/lab_pin.sym} 1240 -370 0 1 {name=l125 lab=out}
C {devices/lab_pin.sym} 1240 -400 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M9 W=10 L=1 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l127 lab=nc}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l128 lab=g9}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l129 lab=v1}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -150 0 0 {name=Cc1 W=18 L=18 MF=1 model=cap_mim_m3_1}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l131 lab=nc}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l132 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=Cc2 W=18 L=18 MF=1 model=cap_mim_m3_1}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l133 lab=nc}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l134 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -150 0 0 {name=Cc3 W=18 L=18 MF=1 model=cap_mim_m3_1}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l135 lab=nc}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l136 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -150 0 0 {name=Cc4 W=18 L=18 MF=1 model=cap_mim_m3_1}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l137 lab=nc}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l138 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M12 W=200 L=1 nf=4 model=pfet_01v8}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l140 lab=pb}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l141 lab=g9}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=M10 W=9 L=1 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l143 lab=g9}
C {devices/lab_pin.sym} 980 150 0 0 {name=l144 lab=g9}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l145 lab=s10}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M6R W=3.8 L=1 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l147 lab=s10}
C {devices/lab_pin.sym} 980 300 0 0 {name=l148 lab=s10}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l150 lab=vss}
