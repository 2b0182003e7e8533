v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vref dir=out}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 55 0 0 0.2 0.2 {}
T {vref} 50 -20 0 0 0.2 0.2 {}
T {1.2 V bandgap} -60 -10 0 0 0.25 0.25 {}
T {@symname} -60 30 0 0 0.2 0.2 {}
T {@name} -60 -50 0 0 0.2 0.2 {}
