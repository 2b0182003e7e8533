v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: vdd ramps from 0 V over 1 ms with every node at 0 V (uic), then holds for 1 ms.
iref_ratio is the reference current at the end over its operating-point value at the full supply.
The runner sets iref to the reference's drain current and iref_save to the vectors it needs.} -420 -460 0 0 0.3 0.3 {}
C {devices/vsource.sym} -380 -200 0 0 {name=Vdd value="dc \{vdd\} pwl(0 0 1m \{vdd\})" savecurrent=false}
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
op
let iref_op = $iref
save $iref_save v(out)
* ngspice's time step collapses under KLU, so the transient runs on SPARSE
option sparse
* the trapezoidal rule under this ceiling once jumped to a false state of the extracted block with
* pb at 2.81 V and n1 at 2.03 V on a 1.98 V supply (ss_1v98_85_low), where gear stays on the running state
option method=gear
tran 10u 2m uic
let iref_t = $iref
* the last point of the run, at 2 ms; a measure at exactly 2 ms can fall just past it
let iref_end = iref_t[length(iref_t) - 1]
let iref_ratio = iref_end/op1.iref_op
* the start-up transient for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata startup.dat iref_t v(out)
print iref_ratio
.endc
"}
