v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bandgap_resistors"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 -100 140 -80 140 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
L 4 0 180 0 200 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=r1_a dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=r1_b dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=r2a_a dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=r2a_t dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=r2a_b dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=r2b_a dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=r2b_t dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=r2b_b dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=r3_a dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=r3_b dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=r4a_a dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=r4a_b dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=r4b_a dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=r4b_b dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {r1_a} -75 -146 0 0 0.2 0.2 {}
T {r1_b} -75 -106 0 0 0.2 0.2 {}
T {r2a_a} -75 -66 0 0 0.2 0.2 {}
T {r2a_t} -75 -26 0 0 0.2 0.2 {}
T {r2a_b} -75 14 0 0 0.2 0.2 {}
T {r2b_a} -75 54 0 0 0.2 0.2 {}
T {r2b_t} -75 94 0 0 0.2 0.2 {}
T {r2b_b} -75 134 0 0 0.2 0.2 {}
T {r3_a} 75 -106 0 1 0.2 0.2 {}
T {r3_b} 75 -66 0 1 0.2 0.2 {}
T {r4a_a} 75 -26 0 1 0.2 0.2 {}
T {r4a_b} 75 14 0 1 0.2 0.2 {}
T {r4b_a} 75 54 0 1 0.2 0.2 {}
T {r4b_b} 75 94 0 1 0.2 0.2 {}
T {vss} 5 163 0 0 0.2 0.2 {}
T {bandgap_resistors} -60 0 0 0 0.25 0.25 {}
T {@name} 85 -200 0 0 0.2 0.2 {}
T {Written by xschem/cell_symbols.py} -80 210 0 0 0.15 0.15 {}
