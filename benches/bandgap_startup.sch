v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up of the bandgap: vdd ramps from 0 V over 1 ms with every node at 0 V (uic), then holds for 1 ms.
vref_end is vref at the end of the run. The runner divides it by vref at the operating point, which it
solves from the nodeset in its own run, and gives this deck no nodeset. Gear integration under a 2 us
step ceiling resolves the loop's crossover near 400 kHz and puts 500 steps on the ramp: the trapezoidal
rule at 10 us once left vref at 2.8 V on a 1.98 V supply, a false state of the resistor model.} -420 -460 0 0 0.3 0.3 {}
C {devices/vsource.sym} -260 -200 0 0 {name=Vdd value="dc \{vdd\} pwl(0 0 1m \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -260 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -260 -170 0 0 {name=l2 sig_type=std_logic lab=0}
C {xschem/bandgap.sym} 0 -200 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l5 sig_type=std_logic lab=vref}
C {devices/code_shown.sym} -420 20 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
* a transient's time step collapses under KLU
option sparse
option method=gear
save v(vref) v(xdut.pg) v(vdd)
tran 2u 2m 0 2u uic
* the last point of the run, at 2 ms
let vref_t = v(vref)
let vref_end = vref_t[length(vref_t) - 1]
print vref_end
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vref) v(xdut.pg) v(vdd)
.endc
"}
