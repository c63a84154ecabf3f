v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=cellm}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=celll}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=vbp}
C {ipin.sym} -620 -210 0 0 {name=p4 lab=lfp}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=vss}
T {always-on output switch
replica closes the diode.
Half the switch's width, since
its gate tunnels from the diode
by vdd. Body on its source, so
cellm follows vdd at slow} -120 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=xmsr
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 20 -30 20 -60 {}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=cellm}
N 20 30 20 60 {}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vbp}
N -20 0 -60 0 {}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=vss}
N 20 0 60 0 {}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=cellm}
T {off replica of the dump switch,
gate on vdd: its source sits
at the diode level, where a
gate on vswh leaks} 180 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=xmsd
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 320 -30 320 -60 {}
C {lab_pin.sym} 320 -60 0 1 {name=l5 lab=cellm}
N 320 30 320 60 {}
C {lab_pin.sym} 320 60 0 1 {name=l6 lab=vss}
N 280 0 240 0 {}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=vdd}
N 320 0 360 0 {}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=vdd}
T {lfp line replica: two legs in series,
each two output switches in parallel,
the middle held at vss while off.
the idle line floats up to vdd, where
one switch at vgs = 0 leaks about
2 nA into vbp at fast (0.2 % of gain).
the middle's pull-down is two short nmos
in series: in the lfp range its gate is 0
and its leak from nmid joins the diode's
current. at fast a 0.15/1 um device leaks
3.5 nA (0.35 % of lfp gain), 0.15/0.13 um
0.26 nA, two in series 0.086 nA} -120 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=xmlr0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 20 270 20 240 {}
C {lab_pin.sym} 20 240 0 1 {name=l9 lab=celll}
N 20 330 20 360 {}
C {lab_pin.sym} 20 360 0 1 {name=l10 lab=nmid}
N -20 300 -60 300 {}
C {lab_pin.sym} -60 300 0 0 {name=l11 lab=gl}
N 20 300 60 300 {}
C {lab_pin.sym} 60 300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=xmlv0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 320 270 320 240 {}
C {lab_pin.sym} 320 240 0 1 {name=l13 lab=nmid}
N 320 330 320 360 {}
C {lab_pin.sym} 320 360 0 1 {name=l14 lab=vbp}
N 280 300 240 300 {}
C {lab_pin.sym} 240 300 0 0 {name=l15 lab=gl}
N 320 300 360 300 {}
C {lab_pin.sym} 360 300 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=xmlt0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 620 270 620 240 {}
C {lab_pin.sym} 620 240 0 1 {name=l17 lab=nmid}
N 620 330 620 360 {}
C {lab_pin.sym} 620 360 0 1 {name=l18 lab=nt}
N 580 300 540 300 {}
C {lab_pin.sym} 540 300 0 0 {name=l19 lab=gl}
N 620 300 660 300 {}
C {lab_pin.sym} 660 300 0 1 {name=l20 lab=vss}
T {off dump replica
of the lfp line} 780 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=xmld
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 920 270 920 240 {}
C {lab_pin.sym} 920 240 0 1 {name=l21 lab=celll}
N 920 330 920 360 {}
C {lab_pin.sym} 920 360 0 1 {name=l22 lab=vss}
N 880 300 840 300 {}
C {lab_pin.sym} 840 300 0 0 {name=l23 lab=vdd}
N 920 300 960 300 {}
C {lab_pin.sym} 960 300 0 1 {name=l24 lab=vdd}
T {full-swing gate from lfp,
low in the lfp range} -120 710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=xmgp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 20 570 20 540 {}
C {lab_pin.sym} 20 540 0 1 {name=l25 lab=vdd}
N 20 630 20 660 {}
C {lab_pin.sym} 20 660 0 1 {name=l26 lab=gl}
N -20 600 -60 600 {}
C {lab_pin.sym} -60 600 0 0 {name=l27 lab=lfp}
N 20 600 60 600 {}
C {lab_pin.sym} 60 600 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=xmgn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 320 570 320 540 {}
C {lab_pin.sym} 320 540 0 1 {name=l29 lab=gl}
N 320 630 320 660 {}
C {lab_pin.sym} 320 660 0 1 {name=l30 lab=vss}
N 280 600 240 600 {}
C {lab_pin.sym} 240 600 0 0 {name=l31 lab=lfp}
N 320 600 360 600 {}
C {lab_pin.sym} 360 600 0 1 {name=l32 lab=vss}
T {xmlr1: a copy of xmlr0 on the same nets, its own device
so that it draws its own mismatch} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=xmlr1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 20 930 0 1 {name=lc1 lab=nmid}
C {lab_pin.sym} -20 900 0 0 {name=lc2 lab=gl}
C {lab_pin.sym} 20 870 0 1 {name=lc3 lab=celll}
C {lab_pin.sym} 20 900 0 1 {name=lc4 lab=vdd}
T {xmlv1: a copy of xmlv0 on the same nets, its own device
so that it draws its own mismatch} 300 970 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=xmlv1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 320 1130 0 1 {name=lc5 lab=vbp}
C {lab_pin.sym} 280 1100 0 0 {name=lc6 lab=gl}
C {lab_pin.sym} 320 1070 0 1 {name=lc7 lab=nmid}
C {lab_pin.sym} 320 1100 0 1 {name=lc8 lab=vdd}
T {xmlt1: the lower of the two
pull-down devices of nmid} 1100 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=xmlt1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1220 270 1220 240 {}
C {lab_pin.sym} 1220 240 0 1 {name=l90 lab=nt}
N 1220 330 1220 360 {}
C {lab_pin.sym} 1220 360 0 1 {name=l91 lab=vss}
N 1180 300 1140 300 {}
C {lab_pin.sym} 1140 300 0 0 {name=l92 lab=gl}
N 1220 300 1260 300 {}
C {lab_pin.sym} 1260 300 0 1 {name=l93 lab=vss}
