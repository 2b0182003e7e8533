v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ota_second_stage"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 80 -40 100 -40 {}
L 4 -100 -40 -80 -40 {}
L 4 80 40 100 40 {}
L 4 -100 40 -80 40 {}
L 4 0 80 0 100 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=v1 dir=in}
B 5 97.5 37.5 102.5 42.5 {name=nc dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=g9 dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {out} 75 -46 0 1 0.2 0.2 {}
T {v1} -75 -46 0 0 0.2 0.2 {}
T {nc} 75 34 0 1 0.2 0.2 {}
T {g9} -75 34 0 0 0.2 0.2 {}
T {vss} 5 63 0 0 0.2 0.2 {}
T {ota_second_stage} -70 -10 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
