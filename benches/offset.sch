v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset in unity feedback at vref: vos_mv is v(out) - v(inp), signed.
Run as mismatch samples, it gives the offset's spread; on one run it is the systematic offset.} -420 -460 0 0 0.3 0.3 {}
C {devices/vsource.sym} -380 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -260 -200 0 0 {name=Vref value=\{vref\} savecurrent=false}
C {devices/lab_pin.sym} -260 -230 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -260 -170 0 0 {name=l4 sig_type=std_logic lab=0}
C {xschem/ota.sym} 0 -200 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -100 -160 0 0 {name=l8 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/capa.sym} 240 -170 0 0 {name=CL value=\{cl\} m=1}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 240 -140 0 1 {name=l11 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -420 20 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
* On the extracted block KLU found a false root for one sample (pb at -0.08 V, vos 62 mV)
* where SPARSE from gmin stepping finds the amplifier running, so this bench runs on SPARSE
option sparse noopiter
op
let vos_mv = (v(out)-v(inp))*1000
print vos_mv
.endc
"}
