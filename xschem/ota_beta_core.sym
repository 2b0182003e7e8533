v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ota_beta_core"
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
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=n1 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=pb dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=pc dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=nr dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {n1} -75 -26 0 0 0.2 0.2 {}
T {pb} 75 -26 0 1 0.2 0.2 {}
T {pc} -75 14 0 0 0.2 0.2 {}
T {nr} 75 14 0 1 0.2 0.2 {}
T {vss} 5 43 0 0 0.2 0.2 {}
T {ota_beta_core} -60 -5 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
