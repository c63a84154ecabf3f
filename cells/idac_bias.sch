v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bare copies of the source
2 x 100 nA, no cascode
so no loop through vcas} -380 -130 0 0 0.3 0.3 {}
T {cascoded nmos mirror
output device held at
the diode vds} -200 440 0 0 0.3 0.3 {}
T {vcas diode in strong inversion
w/l = 0.05
vsg5 - vsg2 near 0.22 V} 340 -130 0 0 0.3 0.3 {}
T {vswh branch, 100 nA
long pmos and nmos diodes} 740 440 0 0 0.3 0.3 {}
T {decap on vswh
holds it while
19 drivers switch} 1100 260 0 0 0.3 0.3 {}
N -260 -60 -260 -30 {}
N -260 0 -200 0 {}
N 20 -60 20 -30 {}
N 20 0 80 0 {}
N -340 0 -300 0 {}
N -60 0 -20 0 {}
N -260 30 -260 70 {}
N -260 70 20 70 {}
N 20 30 20 70 {}
N 20 70 20 100 {}
N 20 100 20 130 {}
N 20 130 20 190 {}
N -40 220 -20 220 {}
N -40 130 -40 220 {}
N -40 130 20 130 {}
N 20 100 180 100 {}
N 120 160 120 180 {}
N 20 250 20 290 {}
N 20 290 20 330 {}
N -40 360 -20 360 {}
N -40 290 -40 360 {}
N -40 290 20 290 {}
N -100 290 -40 290 {}
N 20 220 80 220 {}
N 20 360 80 360 {}
N 20 390 20 420 {}
N 420 -60 420 -30 {}
N 420 0 480 0 {}
N 360 0 380 0 {}
N 360 0 360 70 {}
N 360 70 420 70 {}
N 420 30 420 70 {}
N 420 70 420 100 {}
N 420 100 420 190 {}
N 420 100 580 100 {}
N 520 160 520 180 {}
N 340 220 380 220 {}
N 420 250 420 290 {}
N 420 290 420 330 {}
N 420 290 520 290 {}
N 340 360 380 360 {}
N 420 220 480 220 {}
N 420 360 480 360 {}
N 420 390 420 420 {}
N 820 -60 820 -30 {}
N 820 0 880 0 {}
N 740 0 780 0 {}
N 820 30 820 80 {}
N 820 80 820 130 {}
N 820 80 920 80 {}
N 820 190 820 260 {}
N 820 260 820 330 {}
N 760 160 780 160 {}
N 760 160 760 260 {}
N 760 260 760 360 {}
N 760 360 780 360 {}
N 760 260 820 260 {}
N 820 260 920 260 {}
N 820 160 880 160 {}
N 820 360 880 360 {}
N 820 390 820 420 {}
N 1180 100 1180 130 {}
N 1100 160 1140 160 {}
N 1180 160 1240 160 {}
N 1180 190 1180 220 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=vbp}
C {opin.sym} -580 -170 0 0 {name=p2 lab=vcas}
C {opin.sym} -580 -140 0 0 {name=p3 lab=vswh}
C {iopin.sym} -580 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -580 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 0 0 0 {name=xmb2
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=xmb1
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} -260 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -200 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -340 0 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} -60 0 0 0 {name=l6 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=xmn2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=xmn1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {lab_pin.sym} 180 100 0 1 {name=l7 lab=nb}
C {sg13g2_pr/cap_cpara.sym} 120 130 0 0 {name=xcb
model=cparasitic
C=2f
spiceprefix=""
}
C {lab_pin.sym} 120 180 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -100 290 0 0 {name=l9 lab=nx}
C {lab_pin.sym} 80 220 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 80 360 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=xm5
l=6u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 420 -60 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 480 0 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=xmn4
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=xmn3
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {lab_pin.sym} 580 100 0 1 {name=l15 lab=vcas}
C {sg13g2_pr/cap_cpara.sym} 520 130 0 0 {name=xcc
model=cparasitic
C=5f
spiceprefix=""
}
C {lab_pin.sym} 520 180 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 340 220 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 520 290 0 1 {name=l18 lab=ny}
C {lab_pin.sym} 340 360 0 0 {name=l19 lab=nx}
C {lab_pin.sym} 480 220 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 480 360 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 420 420 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=xmb3
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 820 -60 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 880 0 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l25 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=xmw1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=xmw2
l=20u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {lab_pin.sym} 920 80 0 1 {name=l26 lab=vswh}
C {lab_pin.sym} 920 260 0 1 {name=l27 lab=nw}
C {lab_pin.sym} 880 160 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 880 360 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 820 420 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 160 0 0 {name=xmcw
l=5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {lab_pin.sym} 1180 100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1100 160 0 0 {name=l32 lab=vswh}
C {lab_pin.sym} 1240 160 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1180 220 0 1 {name=l34 lab=vss}
