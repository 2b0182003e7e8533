v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Settling in unity feedback with CL: inp steps by 10 mV from vref at 0.2 us, from the settled operating point.
The final value is an operating point with inp at vref + 10 mV, since the output has not settled by the record's end.
err_Nus is the largest |v(out) - final| from N us after the step to the end, over the output's step;
settle_us is the time from the step to the last point outside 0.01 %.} -420 -460 0 0 0.3 0.3 {}
C {devices/vsource.sym} -380 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -260 -200 0 0 {name=Vstep value="pulse(0 0.01 0.2u 1n 1n 1 2)" savecurrent=false}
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
* The transient's time step collapses under KLU, and on the extracted block a KLU operating
* point at the step's final level did not end at five corners and found a state with pb below
* ground at tt, so the whole bench runs on SPARSE. Newton's first attempt fails there and only
* gmin stepping converges, so both operating points start from it (noopiter), 20 s sooner each.
* Gear integration at a 10 ns ceiling: against trapezoidal at 5 ns on the extracted block at tt
* it read err_2us, err_5us and err_10us within 5.2, 0.8 and 1.2 %, where trapezoidal at 20 ns
* read err_5us 2.7 times high and err_10us half (the amplifier's page, Settling).
option sparse noopiter method=gear
save v(out)
* the final value, from an operating point with the input at its final level
alter @vstep[pulse] = [ 0.01 0.01 0.2u 1n 1n 1 2 ]
op
let final = v(out)
alter @vstep[pulse] = [ 0 0.01 0.2u 1n 1n 1 2 ]
tran 10n 10.3u 0 10n
let initial = v(out)[0]
let err = abs(v(out) - op1.final)/(op1.final - initial)
* the largest error from each time on: its value there, or a later point's. meas max from=
* would take the point before from= as well, up to one time step earlier.
meas tran at_2us find err at=2.2u
meas tran at_5us find err at=5.2u
meas tran at_10us find err at=10.2u
let err_2us = max(at_2us, vecmax(err * (time gt 2.2u)))
let err_5us = max(at_5us, vecmax(err * (time gt 5.2u)))
let err_10us = max(at_10us, vecmax(err * (time gt 10.2u)))
* the last point outside 0.01 %: the latest time at which err is above it
let outside = (err gt 1e-4) * time
let settle_us = (vecmax(outside) - 0.2u)*1e6
set wr_singlescale
set wr_vecnames
wrdata settling.dat err
print err_2us err_5us err_10us settle_us
.endc
"}
