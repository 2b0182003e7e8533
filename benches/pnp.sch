v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Equal emitter currents of 0.33 uA, the branch current of the bandgap, flow from ideal sources into the
single device (e1) and into the group of eight (e8), with the bases and the substrate at ground as in the bandgap.
dvbe_err_pct is |dVBE / (kT/q ln 8) - 1| in %, at the temperature of the run, and dvbe_dev_pct its sign.
The nine kit devices on the right are the cell's schematic, fed in the same way (dvbe_sch_mv, dvbe_sch_dev_pct),
with their collector currents sensed by Vcs1 and Vcs8 (alpha1, alpha8). base_term_pct is the part of the error
that the difference in IC / IE makes, 100 ln(alpha1 / alpha8) / ln 8.} -560 -700 0 0 0.3 0.3 {}
C {devices/vsource.sym} -500 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -500 -230 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 -170 0 0 {name=p2 sig_type=std_logic lab=0}
C {devices/isource.sym} -300 -300 0 0 {name=Ie1 value=\{ibranch\}}
C {devices/lab_pin.sym} -300 -330 0 0 {name=p3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 -270 0 0 {name=p4 sig_type=std_logic lab=e1}
C {devices/isource.sym} -300 -100 0 0 {name=Ie8 value=\{ibranch\}}
C {devices/lab_pin.sym} -300 -130 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 -70 0 0 {name=p6 sig_type=std_logic lab=e8}
C {xschem/bandgap_pnp.sym} 0 -200 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 -230 0 0 {name=p7 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} -80 -170 0 0 {name=p8 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} 0 -120 0 0 {name=p9 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 80 -200 0 1 {name=p10 sig_type=std_logic lab=0}
C {devices/isource.sym} 300 -300 0 0 {name=Is1 value=\{ibranch\}}
C {devices/lab_pin.sym} 300 -330 0 0 {name=p11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -270 0 0 {name=p12 sig_type=std_logic lab=s1}
C {devices/isource.sym} 300 -100 0 0 {name=Is8 value=\{ibranch\}}
C {devices/lab_pin.sym} 300 -130 0 0 {name=p13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -70 0 0 {name=p14 sig_type=std_logic lab=s8}
C {sky130_fd_pr/pnp_05v5.sym} 500 -300 0 0 {name=Qs1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=p15 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 480 -300 0 0 {name=p16 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 520 -270 0 1 {name=p17 sig_type=std_logic lab=cs1}
C {sky130_fd_pr/pnp_05v5.sym} 500 -100 0 0 {name=Qs8[7:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=p18 sig_type=std_logic lab=s8}
C {devices/lab_pin.sym} 480 -100 0 0 {name=p19 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 520 -70 0 1 {name=p20 sig_type=std_logic lab=cs8}
C {devices/vsource.sym} 700 -300 0 0 {name=Vcs1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 700 -330 0 0 {name=p21 sig_type=std_logic lab=cs1}
C {devices/lab_pin.sym} 700 -270 0 0 {name=p22 sig_type=std_logic lab=0}
C {devices/vsource.sym} 700 -100 0 0 {name=Vcs8 value=0 savecurrent=false}
C {devices/lab_pin.sym} 700 -130 0 0 {name=p23 sig_type=std_logic lab=cs8}
C {devices/lab_pin.sym} 700 -70 0 0 {name=p24 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -560 200 0 0 {name=control only_toplevel=false
value="* the bandgap's branch current
.param ibranch=0.33u
* absolute temperature of the run, for kT/q
Btemp tk 0 V=temper+273.15
.control
set num_threads=1
op
let ideal = boltz * v(tk) / echarge * ln(8)
let dvbe = v(e1) - v(e8)
let dvbe_sch = v(s1) - v(s8)
let dvbe_mv = 1000 * dvbe
let dvbe_dev_pct = 100 * (dvbe / ideal - 1)
let dvbe_err_pct = abs(dvbe_dev_pct)
let dvbe_sch_mv = 1000 * dvbe_sch
let dvbe_sch_dev_pct = 100 * (dvbe_sch / ideal - 1)
let ideal_mv = 1000 * ideal
let vbe_mv = 1000 * v(e1)
let vbe8_mv = 1000 * v(e8)
let alpha1 = i(vcs1) / @is1[dc]
let alpha8 = i(vcs8) / @is8[dc]
let base_term_pct = 100 * ln(alpha1 / alpha8) / ln(8)
print dvbe_mv
print dvbe_err_pct
print dvbe_dev_pct
print dvbe_sch_mv
print dvbe_sch_dev_pct
print ideal_mv
print vbe_mv
print vbe8_mv
print alpha1
print alpha8
print base_term_pct
.endc
"}
