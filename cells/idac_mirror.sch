v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {always-on output switch
replica closes the diode} -120 110 0 0 0.3 0.3 {}
T {off replica of the dump switch,
gate on vdd: its source sits
at the diode level, where a
gate on vswh leaks} 200 110 0 0 0.3 0.3 {}
N 20 -60 20 -30 {}
N 20 -60 140 -60 {}
N 140 -60 260 -60 {}
N 260 -60 260 -30 {}
N 140 -100 140 -60 {}
N 20 0 80 0 {}
N 200 0 260 0 {}
N -60 0 -20 0 {}
N 300 0 340 0 {}
N 20 30 20 70 {}
N 260 30 260 70 {}
C {iopin.sym} -260 -120 0 0 {name=p1 lab=cell}
C {iopin.sym} -260 -90 0 0 {name=p2 lab=vbp}
C {iopin.sym} -260 -30 0 0 {name=p4 lab=vdd}
C {iopin.sym} -260 0 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=xmsr
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 1 {name=xmsd
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 140 -100 0 1 {name=l1 lab=cell}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 200 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -60 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=vbp}
C {lab_pin.sym} 260 70 0 1 {name=l7 lab=vss}
