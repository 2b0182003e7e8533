v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ota_rc"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 -100 120 -80 120 {}
L 4 0 160 0 180 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=a dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=t1 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=t2 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=t3 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=t4 dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=t5 dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=b dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {a} -75 -126 0 0 0.2 0.2 {}
T {t1} -75 -86 0 0 0.2 0.2 {}
T {t2} -75 -46 0 0 0.2 0.2 {}
T {t3} -75 -6 0 0 0.2 0.2 {}
T {t4} -75 34 0 0 0.2 0.2 {}
T {t5} -75 74 0 0 0.2 0.2 {}
T {b} -75 114 0 0 0.2 0.2 {}
T {vss} 5 143 0 0 0.2 0.2 {}
T {ota_rc} -10 -40 1 0 0.25 0.25 {}
T {@name} 85 -180 0 0 0.2 0.2 {}
T {Written by xschem/cell_symbols.py} -80 190 0 0 0.15 0.15 {}
