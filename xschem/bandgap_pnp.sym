v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bandgap_pnp"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 0 60 0 80 {}
L 4 80 0 60 0 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=e1 dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=e8 dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=b dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=sub dir=inout}
T {e1} -55 -40 0 0 0.2 0.2 {}
T {e8} -55 20 0 0 0.2 0.2 {}
T {b} 5 40 0 0 0.2 0.2 {}
T {sub} 55 -15 0 1 0.2 0.2 {}
T {bandgap_pnp} -55 -55 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
