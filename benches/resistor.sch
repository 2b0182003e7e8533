v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each string carries 187 nA, Iref at tt (Rc carries twice that in the amplifier), from an ideal source on vdd into a, with b at ground.
A unit's voltage is read at its own taps, and unit_err_pct is the largest |V - mean| / mean in %.
unit_dev_pct is that unit's signed deviation and worst_unit its place, 1 at a.
The bandgap's resistors carry their currents in the bandgap at tt (R1, R2a, R2b 165 nA, R3, R4a, R4b 330 nA), each from a to b at ground.
Their units are joined inside the cell, so a segment is one resistor, or one side of a tap, and its value per unit is V / (I n).
unit_err_pct is the largest deviation of a segment's value per unit from the mean over all 224 units, and worst_unit the segment:
1 R1, 2 and 3 R2a above and below its tap, 4 and 5 R2b, 6 R3, 7 R4a, 8 R4b.
The ratios R2a/R2b, R3/R2a and R2a/R1 and the taps' fractions are printed beside their drawn values, and beside the same figures
(_sch) of the cell's schematic, drawn on the right in kit units and fed in the same way.} -560 -760 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 600 0 0 0 {name=p22 sig_type=std_logic lab=nd_t10}
C {devices/lab_pin.sym} 800 -380 0 1 {name=pn11 sig_type=std_logic lab=nd_t11}
C {devices/lab_pin.sym} 800 -340 0 1 {name=pn12 sig_type=std_logic lab=nd_t12}
C {devices/lab_pin.sym} 800 -300 0 1 {name=pn13 sig_type=std_logic lab=nd_t13}
C {devices/lab_pin.sym} 800 -260 0 1 {name=pn14 sig_type=std_logic lab=nd_t14}
C {devices/lab_pin.sym} 800 -220 0 1 {name=pn15 sig_type=std_logic lab=nd_t15}
C {devices/lab_pin.sym} 800 -180 0 1 {name=pn16 sig_type=std_logic lab=nd_t16}
C {devices/lab_pin.sym} 800 -140 0 1 {name=pn17 sig_type=std_logic lab=nd_t17}
C {devices/lab_pin.sym} 800 -100 0 1 {name=pn18 sig_type=std_logic lab=nd_t18}
C {devices/lab_pin.sym} 800 -60 0 1 {name=pn19 sig_type=std_logic lab=nd_t19}
C {devices/lab_pin.sym} 800 -20 0 1 {name=pn20 sig_type=std_logic lab=0}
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
C {devices/isource.sym} 1500 -600 0 0 {name=Ibg1 value=165n}
C {devices/lab_pin.sym} 1500 -630 0 0 {name=p34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -570 0 0 {name=p35 sig_type=std_logic lab=bg_r1_a}
C {devices/isource.sym} 1500 -500 0 0 {name=Ibg2a value=165n}
C {devices/lab_pin.sym} 1500 -530 0 0 {name=p36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -470 0 0 {name=p37 sig_type=std_logic lab=bg_r2a_a}
C {devices/isource.sym} 1500 -400 0 0 {name=Ibg2b value=165n}
C {devices/lab_pin.sym} 1500 -430 0 0 {name=p38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=p39 sig_type=std_logic lab=bg_r2b_a}
C {devices/isource.sym} 1500 -300 0 0 {name=Ibg3 value=330n}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=p40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=p41 sig_type=std_logic lab=bg_r3_a}
C {devices/isource.sym} 1500 -200 0 0 {name=Ibg4a value=330n}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=p42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=p43 sig_type=std_logic lab=bg_r4a_a}
C {devices/isource.sym} 1500 -100 0 0 {name=Ibg4b value=330n}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=p44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=p45 sig_type=std_logic lab=bg_r4b_a}
C {xschem/bandgap_resistors.sym} 1900 -300 0 0 {name=xbg}
C {devices/lab_pin.sym} 1800 -440 0 0 {name=p46 sig_type=std_logic lab=bg_r1_a}
C {devices/lab_pin.sym} 1800 -400 0 0 {name=p47 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1800 -360 0 0 {name=p48 sig_type=std_logic lab=bg_r2a_a}
C {devices/lab_pin.sym} 1800 -320 0 0 {name=p49 sig_type=std_logic lab=bg_r2a_t}
C {devices/lab_pin.sym} 1800 -280 0 0 {name=p50 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1800 -240 0 0 {name=p51 sig_type=std_logic lab=bg_r2b_a}
C {devices/lab_pin.sym} 1800 -200 0 0 {name=p52 sig_type=std_logic lab=bg_r2b_t}
C {devices/lab_pin.sym} 1800 -160 0 0 {name=p53 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2000 -400 0 1 {name=p54 sig_type=std_logic lab=bg_r3_a}
C {devices/lab_pin.sym} 2000 -360 0 1 {name=p55 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2000 -320 0 1 {name=p56 sig_type=std_logic lab=bg_r4a_a}
C {devices/lab_pin.sym} 2000 -280 0 1 {name=p57 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2000 -240 0 1 {name=p58 sig_type=std_logic lab=bg_r4b_a}
C {devices/lab_pin.sym} 2000 -200 0 1 {name=p59 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1900 -100 0 0 {name=p60 sig_type=std_logic lab=0}
C {devices/isource.sym} 2300 -600 0 0 {name=Isch1 value=165n}
C {devices/lab_pin.sym} 2300 -630 0 0 {name=p61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 -570 0 0 {name=p62 sig_type=std_logic lab=s_r1_a}
C {devices/isource.sym} 2300 -500 0 0 {name=Isch2a value=165n}
C {devices/lab_pin.sym} 2300 -530 0 0 {name=p63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 -470 0 0 {name=p64 sig_type=std_logic lab=s_r2a_a}
C {devices/isource.sym} 2300 -400 0 0 {name=Isch2b value=165n}
C {devices/lab_pin.sym} 2300 -430 0 0 {name=p65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 -370 0 0 {name=p66 sig_type=std_logic lab=s_r2b_a}
C {devices/isource.sym} 2300 -300 0 0 {name=Isch3 value=330n}
C {devices/lab_pin.sym} 2300 -330 0 0 {name=p67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 -270 0 0 {name=p68 sig_type=std_logic lab=s_r3_a}
C {devices/isource.sym} 2300 -200 0 0 {name=Isch4a value=330n}
C {devices/lab_pin.sym} 2300 -230 0 0 {name=p69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 -170 0 0 {name=p70 sig_type=std_logic lab=s_r4a_a}
C {devices/isource.sym} 2300 -100 0 0 {name=Isch4b value=330n}
C {devices/lab_pin.sym} 2300 -130 0 0 {name=p71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 -70 0 0 {name=p72 sig_type=std_logic lab=s_r4b_a}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2600 -300 0 0 {name=Rs_r1[4:0] L=21 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 -330 0 0 {name=p73 sig_type=std_logic lab=s_r1_n[3:0],0}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=p74 sig_type=std_logic lab=s_r1_a,s_r1_n[3:0]}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=p75 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2800 -400 0 0 {name=Rs_r2a_hi[29:0] L=21 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -430 0 0 {name=p76 sig_type=std_logic lab=s_r2a_h[28:0],s_r2a_t}
C {devices/lab_pin.sym} 2800 -370 0 0 {name=p77 sig_type=std_logic lab=s_r2a_a,s_r2a_h[28:0]}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=p78 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2800 -200 0 0 {name=Rs_r2a_lo[27:0] L=21 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -230 0 0 {name=p79 sig_type=std_logic lab=s_r2a_l[26:0],0}
C {devices/lab_pin.sym} 2800 -170 0 0 {name=p80 sig_type=std_logic lab=s_r2a_t,s_r2a_l[26:0]}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=p81 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3000 -400 0 0 {name=Rs_r2b_hi[29:0] L=21 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=p82 sig_type=std_logic lab=s_r2b_h[28:0],s_r2b_t}
C {devices/lab_pin.sym} 3000 -370 0 0 {name=p83 sig_type=std_logic lab=s_r2b_a,s_r2b_h[28:0]}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=p84 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3000 -200 0 0 {name=Rs_r2b_lo[27:0] L=21 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -230 0 0 {name=p85 sig_type=std_logic lab=s_r2b_l[26:0],0}
C {devices/lab_pin.sym} 3000 -170 0 0 {name=p86 sig_type=std_logic lab=s_r2b_t,s_r2b_l[26:0]}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=p87 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3200 -300 0 0 {name=Rs_r3[54:0] L=21 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -330 0 0 {name=p88 sig_type=std_logic lab=s_r3_n[53:0],0}
C {devices/lab_pin.sym} 3200 -270 0 0 {name=p89 sig_type=std_logic lab=s_r3_a,s_r3_n[53:0]}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=p90 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3400 -300 0 0 {name=Rs_r4a[23:0] L=21 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3400 -330 0 0 {name=p91 sig_type=std_logic lab=s_r4a_n[22:0],0}
C {devices/lab_pin.sym} 3400 -270 0 0 {name=p92 sig_type=std_logic lab=s_r4a_a,s_r4a_n[22:0]}
C {devices/lab_pin.sym} 3380 -300 0 0 {name=p93 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3600 -300 0 0 {name=Rs_r4b[23:0] L=21 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -330 0 0 {name=p94 sig_type=std_logic lab=s_r4b_n[22:0],0}
C {devices/lab_pin.sym} 3600 -270 0 0 {name=p95 sig_type=std_logic lab=s_r4b_a,s_r4b_n[22:0]}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=p96 sig_type=std_logic lab=0}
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
let units = vector(20)
let units[0] = v(nd_a) - v(nd_t1)
let units[1] = v(nd_t1) - v(nd_t2)
let units[2] = v(nd_t2) - v(nd_t3)
let units[3] = v(nd_t3) - v(nd_t4)
let units[4] = v(nd_t4) - v(nd_t5)
let units[5] = v(nd_t5) - v(nd_t6)
let units[6] = v(nd_t6) - v(nd_t7)
let units[7] = v(nd_t7) - v(nd_t8)
let units[8] = v(nd_t8) - v(nd_t9)
let units[9] = v(nd_t9) - v(nd_t10)
let units[10] = v(nd_t10) - v(nd_t11)
let units[11] = v(nd_t11) - v(nd_t12)
let units[12] = v(nd_t12) - v(nd_t13)
let units[13] = v(nd_t13) - v(nd_t14)
let units[14] = v(nd_t14) - v(nd_t15)
let units[15] = v(nd_t15) - v(nd_t16)
let units[16] = v(nd_t16) - v(nd_t17)
let units[17] = v(nd_t17) - v(nd_t18)
let units[18] = v(nd_t18) - v(nd_t19)
let units[19] = v(nd_t19)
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
echo array bandgap_resistors
let r1 = v(bg_r1_a) / @ibg1[dc]
let r2a = v(bg_r2a_a) / @ibg2a[dc]
let r2b = v(bg_r2b_a) / @ibg2b[dc]
let r3 = v(bg_r3_a) / @ibg3[dc]
let r4a = v(bg_r4a_a) / @ibg4a[dc]
let r4b = v(bg_r4b_a) / @ibg4b[dc]
compose counts values 5 30 28 30 28 55 24 24
let units = vector(8)
let units[0] = r1 / counts[0]
let units[1] = (v(bg_r2a_a) - v(bg_r2a_t)) / @ibg2a[dc] / counts[1]
let units[2] = v(bg_r2a_t) / @ibg2a[dc] / counts[2]
let units[3] = (v(bg_r2b_a) - v(bg_r2b_t)) / @ibg2b[dc] / counts[3]
let units[4] = v(bg_r2b_t) / @ibg2b[dc] / counts[4]
let units[5] = r3 / counts[5]
let units[6] = r4a / counts[6]
let units[7] = r4b / counts[7]
let average = mean(units * counts) / mean(counts)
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
let unit_kohm = average / 1000
print unit_err_pct
print unit_dev_pct
print worst_unit
print unit_kohm
let r2a_r2b = r2a / r2b
let r3_r2a = r3 / r2a
let r2a_r1 = r2a / r1
let r2a_tap = v(bg_r2a_t) / v(bg_r2a_a)
let r2b_tap = v(bg_r2b_t) / v(bg_r2b_a)
let r2a_r2b_sch = (v(s_r2a_a) / @isch2a[dc]) / (v(s_r2b_a) / @isch2b[dc])
let r3_r2a_sch = (v(s_r3_a) / @isch3[dc]) / (v(s_r2a_a) / @isch2a[dc])
let r2a_r1_sch = (v(s_r2a_a) / @isch2a[dc]) / (v(s_r1_a) / @isch1[dc])
let r2a_tap_sch = v(s_r2a_t) / v(s_r2a_a)
let r2b_tap_sch = v(s_r2b_t) / v(s_r2b_a)
let r2a_r2b_drawn = 58 / 58
let r3_r2a_drawn = 55 / 58
let r2a_r1_drawn = 58 / 5
let tap_drawn = 28 / 58
let r2a_r2b_dev_pct = 100 * (r2a_r2b / r2a_r2b_drawn - 1)
let r3_r2a_dev_pct = 100 * (r3_r2a / r3_r2a_drawn - 1)
let r2a_r1_dev_pct = 100 * (r2a_r1 / r2a_r1_drawn - 1)
let r2a_tap_dev_pct = 100 * (r2a_tap / tap_drawn - 1)
let r2b_tap_dev_pct = 100 * (r2b_tap / tap_drawn - 1)
let r2a_r2b_sch_dev_pct = 100 * (r2a_r2b_sch / r2a_r2b_drawn - 1)
let r3_r2a_sch_dev_pct = 100 * (r3_r2a_sch / r3_r2a_drawn - 1)
let r2a_r1_sch_dev_pct = 100 * (r2a_r1_sch / r2a_r1_drawn - 1)
print r2a_r2b r2a_r2b_sch r2a_r2b_drawn r2a_r2b_dev_pct r2a_r2b_sch_dev_pct
print r3_r2a r3_r2a_sch r3_r2a_drawn r3_r2a_dev_pct r3_r2a_sch_dev_pct
print r2a_r1 r2a_r1_sch r2a_r1_drawn r2a_r1_dev_pct r2a_r1_sch_dev_pct
print r2a_tap r2b_tap r2a_tap_sch r2b_tap_sch tap_drawn r2a_tap_dev_pct r2b_tap_dev_pct
.endc
"}
