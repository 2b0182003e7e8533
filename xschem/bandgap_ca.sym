v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bandgap_ca"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 0 60 0 {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=top dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=bottom dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
T {top} 5 -55 0 0 0.2 0.2 {}
T {bottom} 5 40 0 0 0.2 0.2 {}
T {vss} 55 -15 0 1 0.2 0.2 {}
T {bandgap_ca} -55 -40 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
