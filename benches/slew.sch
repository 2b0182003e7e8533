v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slew in unity feedback with CL: inp steps from vref - 0.2 V to vref + 0.1 V and back.
Each rate is the output's mean slope between 20 % and 80 % of its settled step, in V/us.} -420 -460 0 0 0.3 0.3 {}
C {devices/vsource.sym} -380 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -260 -200 0 0 {name=Vref value="pulse(\{vref-0.2\} \{vref+0.1\} 5u 10n 10n 20u 50u)" savecurrent=false}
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
tran 10n 45u
meas tran low find v(out) at=4.9u
meas tran high find v(out) at=24.9u
let lower = v(out)*0+low+0.2*(high-low)
let upper = v(out)*0+low+0.8*(high-low)
meas tran rise_start when v(out)=lower rise=1
meas tran rise_end when v(out)=upper rise=1
meas tran fall_start when v(out)=upper fall=1
meas tran fall_end when v(out)=lower fall=1
let rise_vus = 0.6*(high-low)/(rise_end-rise_start)/1e6
let fall_vus = 0.6*(high-low)/(fall_end-fall_start)/1e6
print rise_vus fall_vus
.endc
"}
