v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {full-swing inverter
for the dump side} -80 -130 0 0 0.3 0.3 {}
T {low-swing drivers
strong pull-down, weak long pull-up
off switch turns off late} 360 -150 0 0 0.3 0.3 {}
T {steering pair
13 mV at 1.6 uA
one size for every weight} 1420 200 0 0 0.3 0.3 {}
N 20 -60 20 -30 {}
N 20 0 80 0 {}
N 20 140 80 140 {}
N 20 170 20 200 {}
N 20 30 20 70 {}
N 20 70 20 110 {}
N -40 0 -20 0 {}
N -40 0 -40 70 {}
N -40 70 -40 140 {}
N -40 140 -20 140 {}
N -80 70 -40 70 {}
N 20 70 100 70 {}
N 460 -60 460 -30 {}
N 460 0 520 0 {}
N 460 140 520 140 {}
N 460 170 460 200 {}
N 460 30 460 70 {}
N 460 70 460 110 {}
N 400 0 420 0 {}
N 400 0 400 70 {}
N 400 70 400 140 {}
N 400 140 420 140 {}
N 360 70 400 70 {}
N 460 70 620 70 {}
N 580 130 580 160 {}
N 900 -60 900 -30 {}
N 900 0 960 0 {}
N 900 140 960 140 {}
N 900 170 900 200 {}
N 900 30 900 70 {}
N 900 70 900 110 {}
N 840 0 860 0 {}
N 840 0 840 70 {}
N 840 70 840 140 {}
N 840 140 860 140 {}
N 800 70 840 70 {}
N 900 70 1060 70 {}
N 1020 130 1020 160 {}
N 1400 10 1400 40 {}
N 1400 10 1520 10 {}
N 1520 10 1640 10 {}
N 1640 10 1640 40 {}
N 1520 -30 1520 10 {}
N 1400 70 1460 70 {}
N 1580 70 1640 70 {}
N 1320 70 1360 70 {}
N 1680 70 1720 70 {}
N 1400 100 1400 140 {}
N 1640 100 1640 140 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=on}
C {iopin.sym} -280 -70 0 0 {name=p2 lab=cell}
C {opin.sym} -280 -40 0 0 {name=p3 lab=iout}
C {ipin.sym} -300 -10 0 0 {name=p4 lab=vswh}
C {iopin.sym} -280 20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -280 50 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=xmip
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=xmin
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 80 140 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -80 70 0 0 {name=l5 lab=on}
C {lab_pin.sym} 100 70 0 1 {name=l6 lab=onb}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=xmop
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 140 0 0 {name=xmon
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {lab_pin.sym} 460 -60 0 1 {name=l7 lab=vswh}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 520 140 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 460 200 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 360 70 0 0 {name=l11 lab=on}
C {sg13g2_pr/cap_cpara.sym} 580 100 0 0 {name=xcg
model=cparasitic
C=1f
spiceprefix=""
}
C {lab_pin.sym} 580 160 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 620 70 0 1 {name=l13 lab=gout}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=xmdp
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 140 0 0 {name=xmdn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {lab_pin.sym} 900 -60 0 1 {name=l14 lab=vswh}
C {lab_pin.sym} 960 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 960 140 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 900 200 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 800 70 0 0 {name=l18 lab=onb}
C {sg13g2_pr/cap_cpara.sym} 1020 100 0 0 {name=xcd
model=cparasitic
C=1f
spiceprefix=""
}
C {lab_pin.sym} 1020 160 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 70 0 1 {name=l20 lab=gdump}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 70 0 0 {name=xmso
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 70 0 1 {name=xmsd
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=cell}
C {lab_pin.sym} 1460 70 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1580 70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 70 0 0 {name=l24 lab=gout}
C {lab_pin.sym} 1720 70 0 1 {name=l25 lab=gdump}
C {lab_pin.sym} 1400 140 0 1 {name=l26 lab=iout}
C {lab_pin.sym} 1640 140 0 1 {name=l27 lab=vss}
