v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {long source for matching
twice the first cut's area, w/l kept at 0.12
sigma(i)/i near 1.2 %, worst inl 0.27 lsb} 160 -40 0 0 0.3 0.3 {}
T {cascode in weak inversion
low vdsat, l = 2u for gain} 160 120 0 0 0.3 0.3 {}
N 20 -60 20 -30 {}
N 20 0 80 0 {}
N -60 0 -20 0 {}
N 20 30 20 80 {}
N 20 80 20 130 {}
N -60 80 20 80 {}
N -60 160 -20 160 {}
N 20 160 80 160 {}
N 20 190 20 220 {}
C {iopin.sym} -240 -60 0 0 {name=p1 lab=vdd}
C {ipin.sym} -260 -30 0 0 {name=p2 lab=vbp}
C {ipin.sym} -260 0 0 0 {name=p3 lab=vcas}
C {opin.sym} -240 30 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=xm1
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=xm2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} -60 80 0 0 {name=l4 lab=n1}
C {lab_pin.sym} -60 160 0 0 {name=l5 lab=vcas}
C {lab_pin.sym} 80 160 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l7 lab=out}
