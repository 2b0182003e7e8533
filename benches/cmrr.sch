v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode rejection: the loop is closed at DC only, by Lbreak, and Cdrive drives inn with Vcm.
The first run has AC on inp alone (the differential gain), the second on both inputs (the common-mode gain).
cmrr_db is their ratio at 1 Hz.} -420 -460 0 0 0.3 0.3 {}
C {devices/vsource.sym} -380 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -260 -200 0 0 {name=Vref value="dc \{vref\} ac 1" savecurrent=false}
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
C {devices/ind.sym} 400 -170 0 0 {name=Lbreak value=1e9 m=1}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l12 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 -140 0 1 {name=l13 sig_type=std_logic lab=inn}
C {devices/capa.sym} 520 -170 0 0 {name=Cdrive value=1 m=1}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l15 sig_type=std_logic lab=drive}
C {devices/vsource.sym} 640 -170 0 0 {name=Vcm value="dc 0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l16 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 640 -140 0 1 {name=l17 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -420 20 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
* KLU found no operating point in 7 of the 16 cases on the block with the cascodes and took minutes
* to give up, so both sweeps run on SPARSE from gmin stepping (noopiter), which Newton's first
* attempt never reaches on the extracted block
option sparse noopiter
ac lin 1 1 1
alter @vcm[acmag]=1
ac lin 1 1 1
let cmrr_db = db(ac1.v(out)/ac2.v(out))
print cmrr_db
.endc
"}
