v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 -80 100 {}
L 4 -80 -100 100 0 {}
L 4 -80 100 100 0 {}
L 4 0 -120 0 -50 {}
L 4 0 50 0 120 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 100 0 120 0 {}
L 4 -70 -40 -50 -40 {}
L 4 -60 -50 -60 -30 {}
L 4 -70 40 -50 40 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 95 0 0 0.2 0.2 {}
T {inp} -95 -60 0 0 0.2 0.2 {}
T {inn} -95 20 0 0 0.2 0.2 {}
T {out} 105 -20 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 30 -80 0 0 0.2 0.2 {}
