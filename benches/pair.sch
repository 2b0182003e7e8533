v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset: Bservo drives V(ga) - V(gb) until both drains carry the same current.
A larger current in A raises ga and lowers gb, which turns A down, so the loop is negative feedback.
vos_mv is positive when ga must sit above gb.} -460 -460 0 0 0.3 0.3 {}
T {Balance: both gates at the common mode, both drains at 0.5 V.} 780 -460 0 0 0.3 0.3 {}
C {devices/vsource.sym} -420 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -420 -230 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -170 0 0 {name=p2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 -200 0 0 {name=Vcm value=0.3 savecurrent=false}
C {devices/lab_pin.sym} -300 -230 0 0 {name=p3 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -300 -170 0 0 {name=p4 sig_type=std_logic lab=0}
C {devices/bsource.sym} -420 0 0 0 {name=Bservo VAR=V FUNC="1e9*(i(Vda)-i(Vdb))" m=1}
C {devices/lab_pin.sym} -420 -30 0 0 {name=p5 sig_type=std_logic lab=vdiff}
C {devices/lab_pin.sym} -420 30 0 0 {name=p6 sig_type=std_logic lab=0}
C {devices/vcvs.sym} -100 -200 0 0 {name=Ega value=0.5}
C {devices/lab_pin.sym} -100 -230 0 0 {name=p7 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} -100 -170 0 0 {name=p8 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -140 -220 0 0 {name=p9 sig_type=std_logic lab=vdiff}
C {devices/lab_pin.sym} -140 -180 0 0 {name=p10 sig_type=std_logic lab=0}
C {devices/vcvs.sym} -100 0 0 0 {name=Egb value=-0.5}
C {devices/lab_pin.sym} -100 -30 0 0 {name=p11 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} -100 30 0 0 {name=p12 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -140 -20 0 0 {name=p13 sig_type=std_logic lab=vdiff}
C {devices/lab_pin.sym} -140 20 0 0 {name=p14 sig_type=std_logic lab=0}
C {devices/isource.sym} 200 -300 0 0 {name=Itail value=1u}
C {devices/lab_pin.sym} 200 -330 0 0 {name=p15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -270 0 0 {name=p16 sig_type=std_logic lab=tail}
C {xschem/ota_input_pair.sym} 200 -100 0 0 {name=xoffset}
C {devices/lab_pin.sym} 100 -140 0 0 {name=p17 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 100 -60 0 0 {name=p18 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 300 -140 0 1 {name=p19 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 300 -60 0 1 {name=p20 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 200 -220 0 0 {name=p21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 200 20 0 0 {name=p22 sig_type=std_logic lab=0}
C {devices/vsource.sym} 440 -100 0 0 {name=Vda value=0.5 savecurrent=false}
C {devices/lab_pin.sym} 440 -130 0 1 {name=p23 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 440 -70 0 1 {name=p24 sig_type=std_logic lab=0}
C {devices/vsource.sym} 540 -100 0 0 {name=Vdb value=0.5 savecurrent=false}
C {devices/lab_pin.sym} 540 -130 0 1 {name=p25 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 540 -70 0 1 {name=p26 sig_type=std_logic lab=0}
C {devices/isource.sym} 900 -300 0 0 {name=Itail_eq value=1u}
C {devices/lab_pin.sym} 900 -330 0 0 {name=p27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -270 0 0 {name=p28 sig_type=std_logic lab=tail_eq}
C {xschem/ota_input_pair.sym} 900 -100 0 0 {name=xbalance}
C {devices/lab_pin.sym} 800 -140 0 0 {name=p29 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 800 -60 0 0 {name=p30 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1000 -140 0 1 {name=p31 sig_type=std_logic lab=da_eq}
C {devices/lab_pin.sym} 1000 -60 0 1 {name=p32 sig_type=std_logic lab=db_eq}
C {devices/lab_pin.sym} 900 -220 0 0 {name=p33 sig_type=std_logic lab=tail_eq}
C {devices/lab_pin.sym} 900 20 0 0 {name=p34 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1140 -100 0 0 {name=Vda_eq value=0.5 savecurrent=false}
C {devices/lab_pin.sym} 1140 -130 0 1 {name=p35 sig_type=std_logic lab=da_eq}
C {devices/lab_pin.sym} 1140 -70 0 1 {name=p36 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1240 -100 0 0 {name=Vdb_eq value=0.5 savecurrent=false}
C {devices/lab_pin.sym} 1240 -130 0 1 {name=p37 sig_type=std_logic lab=db_eq}
C {devices/lab_pin.sym} 1240 -70 0 1 {name=p38 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -460 120 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
op
let vos_mv = 1000*(v(ga)-v(gb))
let imbalance_pct = 200*abs(i(Vda_eq)-i(Vdb_eq))/(i(Vda_eq)+i(Vdb_eq))
print vos_mv
print imbalance_pct
.endc
"}
