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
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=tail dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=out dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {ref} -75 -6 0 0 0.2 0.2 {}
T {tail} 75 -46 0 1 0.2 0.2 {}
T {out} 75 34 0 1 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 83 0 0 0.2 0.2 {}
T {ota_bias_mirror} -60 -20 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
