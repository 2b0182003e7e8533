v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Operating point of the bandgap on its supply. vref_v is the output, idd_ua the current drawn from vdd
and tap_v the higher of the amplifier's two inputs. The vref, tempco and line benches run this deck,
once at the corner, at six temperatures and at two supplies. The runner adds the nodeset, KLU and
reltol = 1e-5, and refuses a point whose main nodes lie outside the rails.} -420 -460 0 0 0.3 0.3 {}
C {devices/vsource.sym} -260 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -260 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -260 -170 0 0 {name=l2 sig_type=std_logic lab=0}
C {xschem/bandgap.sym} 0 -200 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l5 sig_type=std_logic lab=vref}
C {devices/code_shown.sym} -420 20 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
op
let vref_v = v(vref)
let idd_ua = -i(vdd)*1e6
let tap_v = max(v(xdut.ta), v(xdut.tb))
print vref_v idd_ua tap_v
.endc
"}
