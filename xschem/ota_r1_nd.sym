v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ota_r1_nd"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -240 80 -240 {}
L 4 80 -240 80 240 {}
L 4 80 240 -80 240 {}
L 4 -80 240 -80 -240 {}
L 4 -100 -200 -80 -200 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 -100 120 -80 120 {}
L 4 -100 160 -80 160 {}
L 4 -100 200 -80 200 {}
L 4 80 -180 100 -180 {}
L 4 80 -140 100 -140 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
L 4 80 140 100 140 {}
L 4 80 180 100 180 {}
L 4 0 240 0 260 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=a dir=inout}
B 5 -102.5 -162.5 -97.5 -157.5 {name=t1 dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=t2 dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=t3 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=t4 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=t5 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=t6 dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=t7 dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=t8 dir=inout}
B 5 -102.5 157.5 -97.5 162.5 {name=t9 dir=inout}
B 5 -102.5 197.5 -97.5 202.5 {name=t10 dir=inout}
B 5 97.5 -182.5 102.5 -177.5 {name=t11 dir=inout}
B 5 97.5 -142.5 102.5 -137.5 {name=t12 dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=t13 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=t14 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=t15 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=t16 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=t17 dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=t18 dir=inout}
B 5 97.5 137.5 102.5 142.5 {name=t19 dir=inout}
B 5 97.5 177.5 102.5 182.5 {name=b dir=inout}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
T {a} -75 -206 0 0 0.2 0.2 {}
T {t1} -75 -166 0 0 0.2 0.2 {}
T {t2} -75 -126 0 0 0.2 0.2 {}
T {t3} -75 -86 0 0 0.2 0.2 {}
T {t4} -75 -46 0 0 0.2 0.2 {}
T {t5} -75 -6 0 0 0.2 0.2 {}
T {t6} -75 34 0 0 0.2 0.2 {}
T {t7} -75 74 0 0 0.2 0.2 {}
T {t8} -75 114 0 0 0.2 0.2 {}
T {t9} -75 154 0 0 0.2 0.2 {}
T {t10} -75 194 0 0 0.2 0.2 {}
T {t11} 75 -186 0 1 0.2 0.2 {}
T {t12} 75 -146 0 1 0.2 0.2 {}
T {t13} 75 -106 0 1 0.2 0.2 {}
T {t14} 75 -66 0 1 0.2 0.2 {}
T {t15} 75 -26 0 1 0.2 0.2 {}
T {t16} 75 14 0 1 0.2 0.2 {}
T {t17} 75 54 0 1 0.2 0.2 {}
T {t18} 75 94 0 1 0.2 0.2 {}
T {t19} 75 134 0 1 0.2 0.2 {}
T {b} 75 174 0 1 0.2 0.2 {}
T {vss} 5 223 0 0 0.2 0.2 {}
T {ota_r1_nd} -60 0 0 0 0.25 0.25 {}
T {@name} 85 -260 0 0 0.2 0.2 {}
T {Written by xschem/cell_symbols.py} -80 270 0 0 0.15 0.15 {}
