v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vdd dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vcas dir=in}
B 5 97.5 17.5 102.5 22.5 {name=out dir=out}
T {vbp} -75 -26 0 0 0.2 0.2 {}
T {vcas} -75 14 0 0 0.2 0.2 {}
T {vdd} 75 -26 0 1 0.2 0.2 {}
T {out} 75 14 0 1 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.3 0.3 {}
T {@name} -60 45 0 0 0.2 0.2 {}
