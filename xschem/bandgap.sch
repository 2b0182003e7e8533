v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.2 V current-mode (Banba) bandgap around the CTIA amplifier.
MA, MB and MO are one gate line pg. QA (one pnp) sits on node A, QB (eight) below R1 on node B.
The amplifier holds the taps ta and tb of R2a and R2b equal, so each branch carries VBE/R2 + dVBE/R1,
and MO drives the same current into R3 to make vref. R4a and R4b hold the core drains near vref.
CA keeps node A slower than node B, CTA and CTB bypass the upper R2 parts against the amplifier's
input capacitance, and the start-up pulls pg low while vref is low.
Written by xschem/block_sch.py; edit that script, not this file.} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=vref}
C {xschem/bandgap_pnp.sym} 0 0 0 0 {name=xq}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l1 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} -80 30 0 0 {name=l2 sig_type=std_logic lab=ne}
C {devices/lab_pin.sym} 0 80 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {xschem/bandgap_resistors.sym} 500 0 0 0 {name=xr}
C {devices/lab_pin.sym} 400 -140 0 0 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l6 sig_type=std_logic lab=ne}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l7 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l8 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 400 20 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 60 0 0 {name=l10 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 400 100 0 0 {name=l11 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 400 140 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -100 0 1 {name=l13 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l15 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 600 20 0 1 {name=l16 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 600 60 0 1 {name=l17 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 600 100 0 1 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 500 200 0 0 {name=l19 sig_type=std_logic lab=vss}
C {xschem/bandgap_mirror.sym} 1000 0 0 0 {name=xm}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l20 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1100 -40 0 1 {name=l21 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l22 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1100 40 0 1 {name=l23 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 900 20 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l25 sig_type=std_logic lab=vss}
C {xschem/bandgap_ca.sym} 1500 0 0 0 {name=xca}
C {devices/lab_pin.sym} 1500 -80 0 0 {name=l26 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1500 80 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {xschem/bandgap_ct.sym} 2000 0 0 0 {name=xcta}
C {devices/lab_pin.sym} 2000 -80 0 0 {name=l29 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 2000 80 0 0 {name=l30 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l31 sig_type=std_logic lab=vss}
C {xschem/bandgap_ct.sym} 2500 0 0 0 {name=xctb}
C {devices/lab_pin.sym} 2500 -80 0 0 {name=l32 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 2500 80 0 0 {name=l33 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {xschem/bandgap_startup.sym} 3000 0 0 0 {name=xsu}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l35 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3080 -20 0 1 {name=l36 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3080 20 0 1 {name=l37 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 3000 -80 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3000 80 0 0 {name=l39 sig_type=std_logic lab=vss}
C {xschem/ota.sym} 3500 0 0 0 {name=xota}
C {devices/lab_pin.sym} 3500 -120 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3500 120 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3400 -40 0 0 {name=l42 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 3400 40 0 0 {name=l43 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l44 sig_type=std_logic lab=pg}
