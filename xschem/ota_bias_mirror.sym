v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ota_bias_mirror"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 0 -80 0 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=tail dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=n1 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=g9 dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {ref} -75 -6 0 0 0.2 0.2 {}
T {tail} 75 -66 0 1 0.2 0.2 {}
T {out} 75 -26 0 1 0.2 0.2 {}
T {n1} 75 14 0 1 0.2 0.2 {}
T {g9} 75 54 0 1 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 83 0 0 0.2 0.2 {}
T {ota_bias_mirror} -60 -20 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
