v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bandgap_mirror"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 0 80 0 100 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=g dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=da dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=db dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=do dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {g} -75 -26 0 0 0.2 0.2 {}
T {vdd} -75 14 0 0 0.2 0.2 {}
T {da} 75 -46 0 1 0.2 0.2 {}
T {db} 75 -6 0 1 0.2 0.2 {}
T {do} 75 34 0 1 0.2 0.2 {}
T {vss} 5 63 0 0 0.2 0.2 {}
T {bandgap_mirror} -60 0 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {Written by xschem/cell_symbols.py} -80 110 0 0 0.15 0.15 {}
