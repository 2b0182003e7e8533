v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each reference is fed from an ideal current source, and each output drain is held at its reference's drain voltage by a VCVS.
ratio_err_pct is the magnitude of 100 (Iout / (N Iin / Nref) - 1), printed once for each output,
and ratio_signed_pct_NAME is the same figure with its sign, positive when the output carries more than its share.
The load mirror has 2 reference and 2 output units; the bias mirror 2 reference, 16 tail, 18 out, 2 n1 and 2 g9 units.
The beta-multiplier core has 1 reference unit (M11), 4 output units (M22) with their sources (nr) at ground and 2 (M47) on pc.
The cascode row has 4 reference units (M46), 16 tail and 18 out units, with every source (pr, tailc, outc) on vdd.
The bandgap's mirror row (MA, MB, MO of 4 units each, no diode) takes its gate from a kit pfet diode of the same 40/8
at the bandgap's branch current of 0.33 uA, and its three drains are held at 1.2 V, the bandgap's output.
Its three figures compare every pair of drains, B against A, O against A and O against B, each of drawn ratio 1.} -460 -520 0 0 0.3 0.3 {}
C {devices/vsource.sym} -420 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -420 -230 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -170 0 0 {name=p2 sig_type=std_logic lab=0}
C {devices/isource.sym} -200 -300 0 0 {name=Iload value=560n}
C {devices/lab_pin.sym} -200 -330 0 0 {name=p3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 -270 0 0 {name=p4 sig_type=std_logic lab=load_feed}
C {devices/vsource.sym} -100 -300 0 0 {name=Vload_in value=0 savecurrent=false}
C {devices/lab_pin.sym} -100 -330 0 0 {name=p5 sig_type=std_logic lab=load_feed}
C {devices/lab_pin.sym} -100 -270 0 0 {name=p6 sig_type=std_logic lab=load_ref}
C {xschem/ota_load_mirror.sym} 0 -100 0 0 {name=xload}
C {devices/lab_pin.sym} -100 -120 0 0 {name=p7 sig_type=std_logic lab=load_ref}
C {devices/lab_pin.sym} 100 -120 0 1 {name=p8 sig_type=std_logic lab=load_out}
C {devices/lab_pin.sym} 0 -20 0 0 {name=p9 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 300 -100 0 0 {name=Eload value=1}
C {devices/lab_pin.sym} 300 -130 0 1 {name=p10 sig_type=std_logic lab=load_hold}
C {devices/lab_pin.sym} 300 -70 0 1 {name=p11 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 260 -120 0 0 {name=p12 sig_type=std_logic lab=load_ref}
C {devices/lab_pin.sym} 260 -80 0 0 {name=p13 sig_type=std_logic lab=0}
C {devices/vsource.sym} 420 -100 0 0 {name=Vload_out value=0 savecurrent=false}
C {devices/lab_pin.sym} 420 -130 0 1 {name=p14 sig_type=std_logic lab=load_hold}
C {devices/lab_pin.sym} 420 -70 0 1 {name=p15 sig_type=std_logic lab=load_out}
C {xschem/ota_bias_mirror.sym} 800 -100 0 0 {name=xbias}
C {devices/lab_pin.sym} 800 -220 0 0 {name=p16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 20 0 0 {name=p17 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 700 -100 0 0 {name=p18 sig_type=std_logic lab=bias_ref}
C {devices/lab_pin.sym} 900 -160 0 1 {name=p19 sig_type=std_logic lab=bias_tail}
C {devices/lab_pin.sym} 900 -120 0 1 {name=p20 sig_type=std_logic lab=bias_out}
C {devices/lab_pin.sym} 900 -80 0 1 {name=p33 sig_type=std_logic lab=bias_n1}
C {devices/lab_pin.sym} 900 -40 0 1 {name=p34 sig_type=std_logic lab=bias_g9}
C {devices/vsource.sym} 600 100 0 0 {name=Vbias_in value=0 savecurrent=false}
C {devices/lab_pin.sym} 600 70 0 0 {name=p21 sig_type=std_logic lab=bias_ref}
C {devices/lab_pin.sym} 600 130 0 0 {name=p22 sig_type=std_logic lab=bias_feed}
C {devices/isource.sym} 600 220 0 0 {name=Ibias value=187n}
C {devices/lab_pin.sym} 600 190 0 0 {name=p23 sig_type=std_logic lab=bias_feed}
C {devices/lab_pin.sym} 600 250 0 0 {name=p24 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 1100 -100 0 0 {name=Ebias value=1}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=p25 sig_type=std_logic lab=bias_hold}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=p26 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1060 -120 0 0 {name=p27 sig_type=std_logic lab=bias_ref}
C {devices/lab_pin.sym} 1060 -80 0 0 {name=p28 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1220 -200 0 0 {name=Vbias_tail value=0 savecurrent=false}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=p29 sig_type=std_logic lab=bias_tail}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=p30 sig_type=std_logic lab=bias_hold}
C {devices/vsource.sym} 1340 -200 0 0 {name=Vbias_out value=0 savecurrent=false}
C {devices/lab_pin.sym} 1340 -230 0 1 {name=p31 sig_type=std_logic lab=bias_out}
C {devices/lab_pin.sym} 1340 -170 0 1 {name=p32 sig_type=std_logic lab=bias_hold}
C {devices/vsource.sym} 1460 -200 0 0 {name=Vbias_n1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1460 -230 0 1 {name=p35 sig_type=std_logic lab=bias_n1}
C {devices/lab_pin.sym} 1460 -170 0 1 {name=p36 sig_type=std_logic lab=bias_hold}
C {devices/vsource.sym} 1580 -200 0 0 {name=Vbias_g9 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1580 -230 0 1 {name=p37 sig_type=std_logic lab=bias_g9}
C {devices/lab_pin.sym} 1580 -170 0 1 {name=p38 sig_type=std_logic lab=bias_hold}
C {devices/isource.sym} -200 300 0 0 {name=Icore value=187n}
C {devices/lab_pin.sym} -200 270 0 0 {name=p39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 330 0 0 {name=p40 sig_type=std_logic lab=core_feed}
C {devices/vsource.sym} -100 300 0 0 {name=Vcore_in value=0 savecurrent=false}
C {devices/lab_pin.sym} -100 270 0 0 {name=p41 sig_type=std_logic lab=core_feed}
C {devices/lab_pin.sym} -100 330 0 0 {name=p42 sig_type=std_logic lab=core_n1}
C {xschem/ota_beta_core.sym} 0 500 0 0 {name=xcore}
C {devices/lab_pin.sym} -100 480 0 0 {name=p43 sig_type=std_logic lab=core_n1}
C {devices/lab_pin.sym} 100 480 0 1 {name=p44 sig_type=std_logic lab=core_pb}
C {devices/lab_pin.sym} 100 520 0 1 {name=p45 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 0 580 0 0 {name=p46 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 300 500 0 0 {name=Ecore value=1}
C {devices/lab_pin.sym} 300 470 0 1 {name=p47 sig_type=std_logic lab=core_hold}
C {devices/lab_pin.sym} 300 530 0 1 {name=p48 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 260 480 0 0 {name=p49 sig_type=std_logic lab=core_n1}
C {devices/lab_pin.sym} 260 520 0 0 {name=p50 sig_type=std_logic lab=0}
C {devices/vsource.sym} 420 500 0 0 {name=Vcore_out value=0 savecurrent=false}
C {devices/lab_pin.sym} 420 470 0 1 {name=p51 sig_type=std_logic lab=core_hold}
C {devices/lab_pin.sym} 420 530 0 1 {name=p52 sig_type=std_logic lab=core_pb}
C {devices/lab_pin.sym} -100 520 0 0 {name=p53 sig_type=std_logic lab=core_pc}
C {devices/vsource.sym} 540 500 0 0 {name=Vcore_pc value=0 savecurrent=false}
C {devices/lab_pin.sym} 540 470 0 1 {name=p54 sig_type=std_logic lab=core_hold}
C {devices/lab_pin.sym} 540 530 0 1 {name=p55 sig_type=std_logic lab=core_pc}
C {xschem/ota_cascode.sym} 800 500 0 0 {name=xcasc}
C {devices/lab_pin.sym} 700 420 0 0 {name=p56 sig_type=std_logic lab=casc_pc}
C {devices/lab_pin.sym} 700 460 0 0 {name=p57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 500 0 0 {name=p58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 540 0 0 {name=p59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 580 0 0 {name=p60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 480 0 1 {name=p61 sig_type=std_logic lab=casc_tail}
C {devices/lab_pin.sym} 900 520 0 1 {name=p62 sig_type=std_logic lab=casc_out}
C {devices/lab_pin.sym} 800 640 0 0 {name=p63 sig_type=std_logic lab=0}
C {devices/vsource.sym} 600 700 0 0 {name=Vcasc_in value=0 savecurrent=false}
C {devices/lab_pin.sym} 600 670 0 0 {name=p64 sig_type=std_logic lab=casc_pc}
C {devices/lab_pin.sym} 600 730 0 0 {name=p65 sig_type=std_logic lab=casc_feed}
C {devices/isource.sym} 600 820 0 0 {name=Icasc value=374n}
C {devices/lab_pin.sym} 600 790 0 0 {name=p66 sig_type=std_logic lab=casc_feed}
C {devices/lab_pin.sym} 600 850 0 0 {name=p67 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 1100 500 0 0 {name=Ecasc value=1}
C {devices/lab_pin.sym} 1100 470 0 1 {name=p68 sig_type=std_logic lab=casc_hold}
C {devices/lab_pin.sym} 1100 530 0 1 {name=p69 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1060 480 0 0 {name=p70 sig_type=std_logic lab=casc_pc}
C {devices/lab_pin.sym} 1060 520 0 0 {name=p71 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1220 400 0 0 {name=Vcasc_tail value=0 savecurrent=false}
C {devices/lab_pin.sym} 1220 370 0 1 {name=p72 sig_type=std_logic lab=casc_tail}
C {devices/lab_pin.sym} 1220 430 0 1 {name=p73 sig_type=std_logic lab=casc_hold}
C {devices/vsource.sym} 1340 400 0 0 {name=Vcasc_out value=0 savecurrent=false}
C {devices/lab_pin.sym} 1340 370 0 1 {name=p74 sig_type=std_logic lab=casc_out}
C {devices/lab_pin.sym} 1340 430 0 1 {name=p75 sig_type=std_logic lab=casc_hold}
C {devices/isource.sym} -200 1000 0 0 {name=Ibg value=330n}
C {devices/lab_pin.sym} -200 970 0 0 {name=p76 sig_type=std_logic lab=bg_g}
C {devices/lab_pin.sym} -200 1030 0 0 {name=p77 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} -60 800 0 0 {name=Mbg_ref
W=40
L=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 800 0 0 {name=p80 sig_type=std_logic lab=bg_g}
C {devices/lab_pin.sym} -40 830 0 1 {name=p81 sig_type=std_logic lab=bg_g}
C {devices/lab_pin.sym} -40 770 0 1 {name=p82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 800 0 1 {name=p83 sig_type=std_logic lab=vdd}
C {xschem/bandgap_mirror.sym} 200 900 0 0 {name=xbg}
C {devices/lab_pin.sym} 100 880 0 0 {name=p84 sig_type=std_logic lab=bg_g}
C {devices/lab_pin.sym} 100 920 0 0 {name=p85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 860 0 1 {name=p86 sig_type=std_logic lab=bg_da}
C {devices/lab_pin.sym} 300 900 0 1 {name=p87 sig_type=std_logic lab=bg_db}
C {devices/lab_pin.sym} 300 940 0 1 {name=p88 sig_type=std_logic lab=bg_do}
C {devices/lab_pin.sym} 200 1000 0 0 {name=p89 sig_type=std_logic lab=0}
C {devices/vsource.sym} 460 1100 0 0 {name=Vbg_hold value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 460 1070 0 1 {name=p90 sig_type=std_logic lab=bg_hold}
C {devices/lab_pin.sym} 460 1130 0 1 {name=p91 sig_type=std_logic lab=0}
C {devices/vsource.sym} 460 900 0 0 {name=Vbg_a value=0 savecurrent=false}
C {devices/lab_pin.sym} 460 870 0 1 {name=p92 sig_type=std_logic lab=bg_da}
C {devices/lab_pin.sym} 460 930 0 1 {name=p93 sig_type=std_logic lab=bg_hold}
C {devices/vsource.sym} 580 900 0 0 {name=Vbg_b value=0 savecurrent=false}
C {devices/lab_pin.sym} 580 870 0 1 {name=p94 sig_type=std_logic lab=bg_db}
C {devices/lab_pin.sym} 580 930 0 1 {name=p95 sig_type=std_logic lab=bg_hold}
C {devices/vsource.sym} 700 900 0 0 {name=Vbg_o value=0 savecurrent=false}
C {devices/lab_pin.sym} 700 870 0 1 {name=p96 sig_type=std_logic lab=bg_do}
C {devices/lab_pin.sym} 700 930 0 1 {name=p97 sig_type=std_logic lab=bg_hold}
C {devices/code_shown.sym} -460 640 0 0 {name=control only_toplevel=false
value=".control
set num_threads=1
op
let ratio_signed_pct_load = 100*(i(Vload_out)/(2*i(Vload_in)/2)-1)
let ratio_signed_pct_tail = 100*(i(Vbias_tail)/(16*i(Vbias_in)/2)-1)
let ratio_signed_pct_out = 100*(i(Vbias_out)/(18*i(Vbias_in)/2)-1)
let ratio_signed_pct_n1 = 100*(i(Vbias_n1)/(2*i(Vbias_in)/2)-1)
let ratio_signed_pct_g9 = 100*(i(Vbias_g9)/(2*i(Vbias_in)/2)-1)
let ratio_signed_pct_core = 100*(i(Vcore_out)/(4*i(Vcore_in)/1)-1)
let ratio_signed_pct_pc = 100*(i(Vcore_pc)/(2*i(Vcore_in)/1)-1)
let ratio_signed_pct_cascode_tail = 100*(i(Vcasc_tail)/(16*i(Vcasc_in)/4)-1)
let ratio_signed_pct_cascode_out = 100*(i(Vcasc_out)/(18*i(Vcasc_in)/4)-1)
let ratio_signed_pct_bandgap_ab = 100*(i(Vbg_b)/(4*i(Vbg_a)/4)-1)
let ratio_signed_pct_bandgap_ao = 100*(i(Vbg_o)/(4*i(Vbg_a)/4)-1)
let ratio_signed_pct_bandgap_bo = 100*(i(Vbg_o)/(4*i(Vbg_b)/4)-1)
let bandgap_branch_ua = 1e6*i(Vbg_a)
let bandgap_gate_v = v(bg_g)
print ratio_signed_pct_load
print ratio_signed_pct_tail
print ratio_signed_pct_out
print ratio_signed_pct_n1
print ratio_signed_pct_g9
print ratio_signed_pct_core
print ratio_signed_pct_pc
print ratio_signed_pct_cascode_tail
print ratio_signed_pct_cascode_out
print ratio_signed_pct_bandgap_ab
print ratio_signed_pct_bandgap_ao
print ratio_signed_pct_bandgap_bo
print bandgap_branch_ua
print bandgap_gate_v
let ratio_err_pct = abs(ratio_signed_pct_load)
print ratio_err_pct
let ratio_err_pct = abs(ratio_signed_pct_tail)
print ratio_err_pct
let ratio_err_pct = abs(ratio_signed_pct_out)
print ratio_err_pct
let ratio_err_pct = abs(ratio_signed_pct_n1)
print ratio_err_pct
let ratio_err_pct = abs(ratio_signed_pct_g9)
print ratio_err_pct
let ratio_err_pct = abs(ratio_signed_pct_core)
print ratio_err_pct
let ratio_err_pct = abs(ratio_signed_pct_pc)
print ratio_err_pct
let ratio_err_pct = abs(ratio_signed_pct_cascode_tail)
print ratio_err_pct
let ratio_err_pct = abs(ratio_signed_pct_cascode_out)
print ratio_err_pct
let ratio_err_pct = abs(ratio_signed_pct_bandgap_ab)
print ratio_err_pct
let ratio_err_pct = abs(ratio_signed_pct_bandgap_ao)
print ratio_err_pct
let ratio_err_pct = abs(ratio_signed_pct_bandgap_bo)
print ratio_err_pct
.endc
"}
