v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=cellm dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=celll dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=vbp dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=lfp dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {cellm} -75 -46 0 0 0.2 0.2 {}
T {celll} -75 -6 0 0 0.2 0.2 {}
T {lfp} -75 34 0 0 0.2 0.2 {}
T {vbp} 75 -46 0 1 0.2 0.2 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
T {vss} 75 34 0 1 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} -60 85 0 0 0.2 0.2 {}
