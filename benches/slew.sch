v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slew in unity feedback with CL: inp steps from vref - 0.2 V to vref + 0.1 V, then in a second run back.
Each run starts from the operating point at its first level, which is also the other run's settled level.
Each rate is the output's mean slope between 20 % and 80 % of the step, in V/us.} -420 -460 0 0 0.3 0.3 {}
C {devices/vsource.sym} -380 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -260 -200 0 0 {name=Vstep value="pulse(-0.2 0.1 0.2u 10n 10n 20u 50u)" savecurrent=false}
C {devices/lab_pin.sym} -260 -230 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -260 -170 0 0 {name=l4 sig_type=std_logic lab=ref}
C {devices/vsource.sym} -260 -60 0 0 {name=Vref value=\{vref\} savecurrent=false}
C {devices/lab_pin.sym} -260 -90 0 0 {name=l12 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -260 -30 0 0 {name=l13 sig_type=std_logic lab=0}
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
* ngspice's time step collapses under KLU, so the transients run on SPARSE. trtol=1 resolves
* the edge under a 300 ns ceiling; the default trtol there reads the fall about 20 % fast.
* The operating points start from gmin stepping (noopiter), which Newton's first attempt never
* reaches on the extracted block.
option sparse trtol=1 noopiter
save v(out)
tran 20n 6u 0 300n
alter @vstep[pulse] = [ 0.1 -0.2 0.2u 10n 10n 20u 50u ]
tran 20n 6u 0 300n
* each run starts at the other's settled level
let high = v(out)[0]
let low = tran1.v(out)[0]
let lower = v(out)*0+low+0.2*(high-low)
let upper = v(out)*0+low+0.8*(high-low)
meas tran fall_start when v(out)=upper fall=1
meas tran fall_end when v(out)=lower fall=1
setplot tran1
let low = v(out)[0]
let high = tran2.high
let lower = v(out)*0+low+0.2*(high-low)
let upper = v(out)*0+low+0.8*(high-low)
meas tran rise_start when v(out)=lower rise=1
meas tran rise_end when v(out)=upper rise=1
let rise_vus = 0.6*(high-low)/(rise_end-rise_start)/1e6
let fall_vus = 0.6*(high-low)/(tran2.fall_end-tran2.fall_start)/1e6
print rise_vus fall_vus
.endc
"}
