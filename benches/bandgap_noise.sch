v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output noise of the bandgap. vn_uv is the noise of vref integrated from 10 Hz to 10 kHz, in uVrms.
ngspice's noise analysis needs an input source with an AC value, so the supply carries ac 1, and it
runs no .noise under KLU, so the deck solves on SPARSE. The runner adds the nodeset and reltol = 1e-5
and checks the main nodes of the operating point that the deck solves first.} -420 -460 0 0 0.3 0.3 {}
C {devices/vsource.sym} -260 -200 0 0 {name=Vdd value="dc \{vdd\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} -260 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -260 -170 0 0 {name=l2 sig_type=std_logic lab=0}
C {xschem/bandgap.sym} 0 -200 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l5 sig_type=std_logic lab=vref}
C {devices/code_shown.sym} -420 20 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
option sparse
op
noise v(vref) vdd dec 20 10 10k
setplot noise2
let vn_uv = onoise_total*1e6
print vn_uv
* the output spectrum, for the cross-check and the design page
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.dat onoise_spectrum
.endc
"}
