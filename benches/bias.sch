v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Line regulation of the reference: operating points at vdd = 1.62 V and 1.98 V in unity feedback.
iref_line_nav is the change of the reference current per volt of supply between the two, in nA/V.
The runner sets iref to the reference's drain current and iref_save to the vectors it needs.} -420 -460 0 0 0.3 0.3 {}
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
* the figure needs only the two ends of the range, so two operating points stand for the sweep
alter @vdd[dc]=1.62
op
let iref_low = $iref
alter @vdd[dc]=1.98
op
let iref_high = $iref
let iref_line_nav = (iref_high-op1.iref_low)/0.36*1e9
print iref_line_nav
.endc
"}
