v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTIA amplifier: two-stage Miller OTA in weak inversion with its K = 4 beta-multiplier bias.
Each symbol is a cell of the library, whose netlist comes from inclay/library.py.
Every pfet current source is a 200/1 unit of the bias mirror: M44 the diode on pb, M33, M12, M5 eight, M7 nine.
M5 and M7 reach tail and out through cascodes, whose gate pc lies Rc 2 Iref and M46's VSG below vdd,
so that the output's and the inputs' swing no longer kicks pb.
M9's gate comes from M10 on M6R, the replica of M6 at M6's current density, so Rz tracks 1/gm6.
R1 is res_xhigh_po in series with res_generic_nd, whose positive coefficient flattens Iref over temperature.
Written by xschem/block_sch.py; edit that script, not this file.} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=out}
C {xschem/ota_startup.sym} 0 0 0 0 {name=xstart}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 80 0 0 {name=l4 sig_type=std_logic lab=vss}
C {xschem/ota_beta_core.sym} 500 0 0 0 {name=xcore}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 400 20 0 0 {name=l7 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 600 20 0 1 {name=l8 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 500 80 0 0 {name=l9 sig_type=std_logic lab=vss}
C {xschem/ota_rc.sym} 1000 0 0 0 {name=xrc}
C {devices/lab_pin.sym} 900 -120 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l11 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 900 -40 0 0 {name=l12 sig_type=std_logic lab=rc2}
C {devices/lab_pin.sym} 900 0 0 0 {name=l13 sig_type=std_logic lab=rc3}
C {devices/lab_pin.sym} 900 40 0 0 {name=l14 sig_type=std_logic lab=rc4}
C {devices/lab_pin.sym} 900 80 0 0 {name=l15 sig_type=std_logic lab=rc5}
C {devices/lab_pin.sym} 900 120 0 0 {name=l16 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l17 sig_type=std_logic lab=vss}
C {xschem/ota_r1_po.sym} 1500 0 0 0 {name=xr1po}
C {devices/lab_pin.sym} 1400 -60 0 0 {name=l18 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1400 -20 0 0 {name=l19 sig_type=std_logic lab=nr1}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l20 sig_type=std_logic lab=nr2}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l21 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1500 120 0 0 {name=l22 sig_type=std_logic lab=vss}
C {xschem/ota_r1_nd.sym} 2000 0 0 0 {name=xr1nd}
C {devices/lab_pin.sym} 1900 -200 0 0 {name=l23 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1900 -160 0 0 {name=l24 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 1900 -120 0 0 {name=l25 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 1900 -80 0 0 {name=l26 sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 1900 -40 0 0 {name=l27 sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l28 sig_type=std_logic lab=nd5}
C {devices/lab_pin.sym} 1900 40 0 0 {name=l29 sig_type=std_logic lab=nd6}
C {devices/lab_pin.sym} 1900 80 0 0 {name=l30 sig_type=std_logic lab=nd7}
C {devices/lab_pin.sym} 1900 120 0 0 {name=l31 sig_type=std_logic lab=nd8}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l32 sig_type=std_logic lab=nd9}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l33 sig_type=std_logic lab=nd10}
C {devices/lab_pin.sym} 2100 -180 0 1 {name=l34 sig_type=std_logic lab=nd11}
C {devices/lab_pin.sym} 2100 -140 0 1 {name=l35 sig_type=std_logic lab=nd12}
C {devices/lab_pin.sym} 2100 -100 0 1 {name=l36 sig_type=std_logic lab=nd13}
C {devices/lab_pin.sym} 2100 -60 0 1 {name=l37 sig_type=std_logic lab=nd14}
C {devices/lab_pin.sym} 2100 -20 0 1 {name=l38 sig_type=std_logic lab=nd15}
C {devices/lab_pin.sym} 2100 20 0 1 {name=l39 sig_type=std_logic lab=nd16}
C {devices/lab_pin.sym} 2100 60 0 1 {name=l40 sig_type=std_logic lab=nd17}
C {devices/lab_pin.sym} 2100 100 0 1 {name=l41 sig_type=std_logic lab=nd18}
C {devices/lab_pin.sym} 2100 140 0 1 {name=l42 sig_type=std_logic lab=nd19}
C {devices/lab_pin.sym} 2100 180 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l44 sig_type=std_logic lab=vss}
C {xschem/ota_bias_mirror.sym} 2500 0 0 0 {name=xbias}
C {devices/lab_pin.sym} 2400 0 0 0 {name=l45 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2600 -60 0 1 {name=l46 sig_type=std_logic lab=tailc}
C {devices/lab_pin.sym} 2600 -20 0 1 {name=l47 sig_type=std_logic lab=outc}
C {devices/lab_pin.sym} 2600 20 0 1 {name=l48 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2600 60 0 1 {name=l49 sig_type=std_logic lab=g9}
C {devices/lab_pin.sym} 2500 -120 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2500 120 0 0 {name=l51 sig_type=std_logic lab=vss}
C {xschem/ota_cascode.sym} 3000 0 0 0 {name=xcasc}
C {devices/lab_pin.sym} 2900 -80 0 0 {name=l52 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 3100 -20 0 1 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3100 20 0 1 {name=l54 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2900 -40 0 0 {name=l55 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l56 sig_type=std_logic lab=tailc}
C {devices/lab_pin.sym} 2900 40 0 0 {name=l57 sig_type=std_logic lab=outc}
C {devices/lab_pin.sym} 2900 80 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3000 140 0 0 {name=l59 sig_type=std_logic lab=vss}
C {xschem/ota_input_pair.sym} 3500 0 0 0 {name=xpair}
C {devices/lab_pin.sym} 3400 -40 0 0 {name=l60 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 3400 40 0 0 {name=l61 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 3600 -40 0 1 {name=l62 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3600 40 0 1 {name=l63 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 3500 -120 0 0 {name=l64 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3500 120 0 0 {name=l65 sig_type=std_logic lab=vss}
C {xschem/ota_load_mirror.sym} 4000 0 0 0 {name=xload}
C {devices/lab_pin.sym} 3900 -20 0 0 {name=l66 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 4100 -20 0 1 {name=l67 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 4000 80 0 0 {name=l68 sig_type=std_logic lab=vss}
C {xschem/ota_second_stage.sym} 4500 0 0 0 {name=xstage}
C {devices/lab_pin.sym} 4600 -40 0 1 {name=l69 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4400 -40 0 0 {name=l70 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 4600 40 0 1 {name=l71 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 4400 40 0 0 {name=l72 sig_type=std_logic lab=g9}
C {devices/lab_pin.sym} 4500 100 0 0 {name=l73 sig_type=std_logic lab=vss}
C {xschem/ota_cc.sym} 5000 0 0 0 {name=xcc}
C {devices/lab_pin.sym} 5000 -80 0 0 {name=l74 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 5000 80 0 0 {name=l75 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 5080 0 0 1 {name=l76 sig_type=std_logic lab=vss}
