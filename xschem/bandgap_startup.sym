v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bandgap_startup"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vref dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=gate dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=pull dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vref} -55 -6 0 0 0.2 0.2 {}
T {gate} 55 -26 0 1 0.2 0.2 {}
T {pull} 55 14 0 1 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 43 0 0 0.2 0.2 {}
T {bandgap_startup} -50 -30 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
