v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop gain in unity feedback, broken between out and inn.
Vz injects a voltage and Iz a current at the break, one at a time, and the two runs give the loop gain T.
T is positive at low frequency, so the phase margin is 180 degrees plus the phase of T where |T| = 1.} -420 -520 0 0 0.3 0.3 {}
C {devices/vsource.sym} -380 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -260 -200 0 0 {name=Vref value="dc \{vref\} ac 0" savecurrent=false}
C {devices/lab_pin.sym} -260 -230 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -260 -170 0 0 {name=l4 sig_type=std_logic lab=0}
C {xschem/ota.sym} 0 -200 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -100 -160 0 0 {name=l8 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/capa.sym} 240 -170 0 0 {name=CL value=\{cl\} m=1}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 240 -140 0 1 {name=l11 sig_type=std_logic lab=0}
C {devices/vsource.sym} 400 -170 0 0 {name=Vz value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l12 sig_type=std_logic lab=nj}
C {devices/lab_pin.sym} 400 -140 0 1 {name=l13 sig_type=std_logic lab=out}
C {devices/vsource.sym} 520 -170 0 0 {name=Vb value=0 savecurrent=false}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l14 sig_type=std_logic lab=nj}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l15 sig_type=std_logic lab=inn}
C {devices/isource.sym} 640 -170 0 0 {name=Iz value="dc 0 ac 0"}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l16 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 640 -140 0 1 {name=l17 sig_type=std_logic lab=nj}
C {devices/code_shown.sym} -420 20 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
* On the block with R1 at four fifths of res_generic_nd, KLU found no operating point in 10 of the
* 18 cases and CACE, which runs this deck as it is, stopped on them, so the loop solves on SPARSE
* from gmin stepping (noopiter), which Newton's first attempt never reaches on the extracted block
option sparse noopiter
op
ac dec 40 0.1 100meg
alter @vz[acmag]=0
alter @iz[acmag]=1
ac dec 40 0.1 100meg
let tv = -ac1.v(out)/ac1.v(nj)
let ti = ac2.i(vz)/ac2.i(vb)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
* the loop gain for the datasheet's plot and the model's fit
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat tdb tph
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let gain_db = tdb[0]
let ugf_khz = ugf/1000
let pm_deg = 180+phu
print gain_db ugf_khz pm_deg
.endc
"}
