v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ota_load_mirror"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ref dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {ref} -75 -26 0 0 0.2 0.2 {}
T {out} 75 -26 0 1 0.2 0.2 {}
T {vss} 5 43 0 0 0.2 0.2 {}
T {ota_load_mirror} -60 0 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
