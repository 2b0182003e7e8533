v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ota_cascode"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 120 0 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=pc dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=tail dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=out dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pr dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=tailc dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=outc dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {pc} -75 -86 0 0 0.2 0.2 {}
T {pr} -75 -46 0 0 0.2 0.2 {}
T {tailc} -75 -6 0 0 0.2 0.2 {}
T {outc} -75 34 0 0 0.2 0.2 {}
T {vdd} -75 74 0 0 0.2 0.2 {}
T {tail} 75 -26 0 1 0.2 0.2 {}
T {out} 75 14 0 1 0.2 0.2 {}
T {vss} 5 103 0 0 0.2 0.2 {}
T {ota_cascode} -60 0 0 0 0.25 0.25 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
T {Written by xschem/cell_symbols.py} -80 150 0 0 0.15 0.15 {}
