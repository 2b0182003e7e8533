v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The bandgap's start-up cell with its gate line held at vdd, as the mirror's gates sit before the reference runs.
A DC sweep of vref from 0 to 1.62 V gives trip_v, the vref at which the inverter's output pull falls through vdd / 2.
With vref at 0 ikick_ua is the current that the pull-down draws from the gate line. With vref at 1.2 V, the running
reference, ileak_pa is what the pull-down still draws, pull_mv the inverter's output and idd_na its supply current.} -560 -640 0 0 0.3 0.3 {}
C {devices/vsource.sym} -500 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -500 -230 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 -170 0 0 {name=p2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 -200 0 0 {name=Vref value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 -230 0 0 {name=p3 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -300 -170 0 0 {name=p4 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 -200 0 0 {name=Vgate value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 300 -230 0 0 {name=p5 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 300 -170 0 0 {name=p6 sig_type=std_logic lab=0}
C {xschem/bandgap_startup.sym} 0 -200 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 -200 0 0 {name=p7 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 80 -220 0 1 {name=p8 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 80 -180 0 1 {name=p9 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 0 -280 0 0 {name=p10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -120 0 0 {name=p11 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -560 0 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
dc Vref 0 1.62 0.005
let half = v(vdd)[0] / 2
meas dc trip_v when v(pull)=$&half fall=1
alter Vref dc=0
op
let ikick_ua = -i(Vgate) * 1e6
print ikick_ua
alter Vref dc=1.2
op
let ileak_pa = -i(Vgate) * 1e12
let pull_mv = v(pull) * 1e3
let idd_na = -i(Vdd) * 1e9
print ileak_pa
print pull_mv
print idd_na
.endc
"}
