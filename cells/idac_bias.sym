v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbp dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=vcas dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vswh dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=lfp dir=in}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
T {vbp} -75 -66 0 0 0.2 0.2 {}
T {lfp} -75 -26 0 0 0.2 0.2 {}
T {vcas} 75 -66 0 1 0.2 0.2 {}
T {vswh} 75 -26 0 1 0.2 0.2 {}
T {vdd} 75 14 0 1 0.2 0.2 {}
T {vss} 75 54 0 1 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.3 0.3 {}
T {@name} -60 105 0 0 0.2 0.2 {}
