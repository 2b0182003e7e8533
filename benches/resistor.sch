v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each string carries 187 nA, Iref at tt (Rc carries twice that in the amplifier), from an ideal source on vdd into a, with b at ground.
A unit's voltage is read at its own taps, and unit_err_pct is the largest |V - mean| / mean in %.
unit_dev_pct is that unit's signed deviation and worst_unit its place, 1 at a.} -560 -640 0 0 0.3 0.3 {}
C {devices/vsource.sym} -500 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -500 -230 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 -170 0 0 {name=p2 sig_type=std_logic lab=0}
C {devices/isource.sym} -300 -200 0 0 {name=Ipo value=187n}
C {devices/lab_pin.sym} -300 -230 0 0 {name=p3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 -170 0 0 {name=p4 sig_type=std_logic lab=po_a}
C {xschem/ota_r1_po.sym} 0 -200 0 0 {name=xpo}
C {devices/lab_pin.sym} -100 -260 0 0 {name=p5 sig_type=std_logic lab=po_a}
C {devices/lab_pin.sym} -100 -220 0 0 {name=p6 sig_type=std_logic lab=po_t1}
C {devices/lab_pin.sym} -100 -180 0 0 {name=p7 sig_type=std_logic lab=po_t2}
C {devices/lab_pin.sym} -100 -140 0 0 {name=p8 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 0 -80 0 0 {name=p9 sig_type=std_logic lab=0}
C {devices/isource.sym} 400 -200 0 0 {name=Ind value=187n}
C {devices/lab_pin.sym} 400 -230 0 0 {name=p10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -170 0 0 {name=p11 sig_type=std_logic lab=nd_a}
C {xschem/ota_r1_nd.sym} 700 -200 0 0 {name=xnd}
C {devices/lab_pin.sym} 600 -400 0 0 {name=p12 sig_type=std_logic lab=nd_a}
C {devices/lab_pin.sym} 600 -360 0 0 {name=p13 sig_type=std_logic lab=nd_t1}
C {devices/lab_pin.sym} 600 -320 0 0 {name=p14 sig_type=std_logic lab=nd_t2}
C {devices/lab_pin.sym} 600 -280 0 0 {name=p15 sig_type=std_logic lab=nd_t3}
C {devices/lab_pin.sym} 600 -240 0 0 {name=p16 sig_type=std_logic lab=nd_t4}
C {devices/lab_pin.sym} 600 -200 0 0 {name=p17 sig_type=std_logic lab=nd_t5}
C {devices/lab_pin.sym} 600 -160 0 0 {name=p18 sig_type=std_logic lab=nd_t6}
C {devices/lab_pin.sym} 600 -120 0 0 {name=p19 sig_type=std_logic lab=nd_t7}
C {devices/lab_pin.sym} 600 -80 0 0 {name=p20 sig_type=std_logic lab=nd_t8}
C {devices/lab_pin.sym} 600 -40 0 0 {name=p21 sig_type=std_logic lab=nd_t9}
C {devices/lab_pin.sym} 600 0 0 0 {name=p22 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 700 60 0 0 {name=p23 sig_type=std_logic lab=0}
C {devices/isource.sym} 1000 -200 0 0 {name=Irc value=187n}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=p24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=p25 sig_type=std_logic lab=rc_a}
C {xschem/ota_rc.sym} 1300 -200 0 0 {name=xrc}
C {devices/lab_pin.sym} 1200 -320 0 0 {name=p26 sig_type=std_logic lab=rc_a}
C {devices/lab_pin.sym} 1200 -280 0 0 {name=p27 sig_type=std_logic lab=rc_t1}
C {devices/lab_pin.sym} 1200 -240 0 0 {name=p28 sig_type=std_logic lab=rc_t2}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=p29 sig_type=std_logic lab=rc_t3}
C {devices/lab_pin.sym} 1200 -160 0 0 {name=p30 sig_type=std_logic lab=rc_t4}
C {devices/lab_pin.sym} 1200 -120 0 0 {name=p31 sig_type=std_logic lab=rc_t5}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=p32 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1300 -20 0 0 {name=p33 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -560 200 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
op
echo array ota_r1_po
let units = vector(3)
let units[0] = v(po_a) - v(po_t1)
let units[1] = v(po_t1) - v(po_t2)
let units[2] = v(po_t2)
let average = mean(units)
let deviation = 100 * (units - average) / average
let unit_dev_pct = 0
let worst_unit = 0
let index = 0
while index < length(units)
  if abs(deviation[index]) > abs(unit_dev_pct)
    let unit_dev_pct = deviation[index]
    let worst_unit = index + 1
  end
  let index = index + 1
end
let unit_err_pct = abs(unit_dev_pct)
print unit_err_pct
print unit_dev_pct
print worst_unit
echo array ota_r1_nd
let units = vector(10)
let units[0] = v(nd_a) - v(nd_t1)
let units[1] = v(nd_t1) - v(nd_t2)
let units[2] = v(nd_t2) - v(nd_t3)
let units[3] = v(nd_t3) - v(nd_t4)
let units[4] = v(nd_t4) - v(nd_t5)
let units[5] = v(nd_t5) - v(nd_t6)
let units[6] = v(nd_t6) - v(nd_t7)
let units[7] = v(nd_t7) - v(nd_t8)
let units[8] = v(nd_t8) - v(nd_t9)
let units[9] = v(nd_t9)
let average = mean(units)
let deviation = 100 * (units - average) / average
let unit_dev_pct = 0
let worst_unit = 0
let index = 0
while index < length(units)
  if abs(deviation[index]) > abs(unit_dev_pct)
    let unit_dev_pct = deviation[index]
    let worst_unit = index + 1
  end
  let index = index + 1
end
let unit_err_pct = abs(unit_dev_pct)
print unit_err_pct
print unit_dev_pct
print worst_unit
echo array ota_rc
let units = vector(6)
let units[0] = v(rc_a) - v(rc_t1)
let units[1] = v(rc_t1) - v(rc_t2)
let units[2] = v(rc_t2) - v(rc_t3)
let units[3] = v(rc_t3) - v(rc_t4)
let units[4] = v(rc_t4) - v(rc_t5)
let units[5] = v(rc_t5)
let average = mean(units)
let deviation = 100 * (units - average) / average
let unit_dev_pct = 0
let worst_unit = 0
let index = 0
while index < length(units)
  if abs(deviation[index]) > abs(unit_dev_pct)
    let unit_dev_pct = deviation[index]
    let worst_unit = index + 1
  end
  let index = index + 1
end
let unit_err_pct = abs(unit_dev_pct)
print unit_err_pct
print unit_dev_pct
print worst_unit
.endc
"}
