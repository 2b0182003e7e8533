v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ota_r1_po"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=a dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=t1 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=t2 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=b dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {a} -75 -66 0 0 0.2 0.2 {}
T {t1} -75 -26 0 0 0.2 0.2 {}
T {t2} -75 14 0 0 0.2 0.2 {}
T {b} -75 54 0 0 0.2 0.2 {}
T {vss} 5 83 0 0 0.2 0.2 {}
T {ota_r1_po} -10 -40 1 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
