v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=vbp}
C {opin.sym} -880 -370 0 0 {name=p2 lab=vcas}
C {opin.sym} -880 -340 0 0 {name=p3 lab=vswh}
C {ipin.sym} -900 -310 0 0 {name=p4 lab=lfp}
C {iopin.sym} -880 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -880 -250 0 0 {name=p6 lab=vss}
T {bare copies of the source
2 x 100 nA, no cascode
so no loop through vcas} -120 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=xmb1
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 20 -30 20 -60 {}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
N 20 30 20 60 {}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=nb}
N -20 0 -60 0 {}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=vbp}
N 20 0 60 0 {}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=xmb2
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 220 -30 220 -60 {}
C {lab_pin.sym} 220 -60 0 1 {name=l5 lab=vdd}
N 220 30 220 60 {}
C {lab_pin.sym} 220 60 0 1 {name=l6 lab=nb}
N 180 0 140 0 {}
C {lab_pin.sym} 140 0 0 0 {name=l7 lab=vbp}
N 220 0 260 0 {}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=vdd}
T {eight more copies join in the lfp range, so the stack
keeps 100 nA: the nmos mirror stays above its low-vds
region at fast and vcas recovers in about 10 us} 380 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=xmbl0
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 520 -30 520 -60 {}
C {lab_pin.sym} 520 -60 0 1 {name=l9 lab=vdd}
N 520 30 520 60 {}
C {lab_pin.sym} 520 60 0 1 {name=l10 lab=nl}
N 480 0 440 0 {}
C {lab_pin.sym} 440 0 0 0 {name=l11 lab=vbp}
N 520 0 560 0 {}
C {lab_pin.sym} 560 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=xmsl
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 720 -30 720 -60 {}
C {lab_pin.sym} 720 -60 0 1 {name=l13 lab=nl}
N 720 30 720 60 {}
C {lab_pin.sym} 720 60 0 1 {name=l14 lab=nb}
N 680 0 640 0 {}
C {lab_pin.sym} 640 0 0 0 {name=l15 lab=lfpb}
N 720 0 760 0 {}
C {lab_pin.sym} 760 0 0 1 {name=l16 lab=vdd}
T {cascoded nmos mirror
output device held at
the diode vds} -120 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=xmn2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 20 270 20 240 {}
C {lab_pin.sym} 20 240 0 1 {name=l17 lab=nb}
N 20 330 20 360 {}
C {lab_pin.sym} 20 360 0 1 {name=l18 lab=nx}
N -20 300 -60 300 {}
C {lab_pin.sym} -60 300 0 0 {name=l19 lab=nb}
N 20 300 60 300 {}
C {lab_pin.sym} 60 300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=xmn1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 220 270 220 240 {}
C {lab_pin.sym} 220 240 0 1 {name=l21 lab=nx}
N 220 330 220 360 {}
C {lab_pin.sym} 220 360 0 1 {name=l22 lab=vss}
N 180 300 140 300 {}
C {lab_pin.sym} 140 300 0 0 {name=l23 lab=nx}
N 220 300 260 300 {}
C {lab_pin.sym} 260 300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=xmn4
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 420 270 420 240 {}
C {lab_pin.sym} 420 240 0 1 {name=l25 lab=vcas}
N 420 330 420 360 {}
C {lab_pin.sym} 420 360 0 1 {name=l26 lab=ny}
N 380 300 340 300 {}
C {lab_pin.sym} 340 300 0 0 {name=l27 lab=nb}
N 420 300 460 300 {}
C {lab_pin.sym} 460 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=xmn3
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 620 270 620 240 {}
C {lab_pin.sym} 620 240 0 1 {name=l29 lab=ny}
N 620 330 620 360 {}
C {lab_pin.sym} 620 360 0 1 {name=l30 lab=vss}
N 580 300 540 300 {}
C {lab_pin.sym} 540 300 0 0 {name=l31 lab=nx}
N 620 300 660 300 {}
C {lab_pin.sym} 660 300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=xcb
model=cparasitic
C=2f
spiceprefix=""
}
N 800 270 800 240 {}
C {lab_pin.sym} 800 240 0 1 {name=l33 lab=nb}
N 800 330 800 360 {}
C {lab_pin.sym} 800 360 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 950 300 0 0 {name=xcc
model=cparasitic
C=5f
spiceprefix=""
}
N 950 270 950 240 {}
C {lab_pin.sym} 950 240 0 1 {name=l35 lab=vcas}
N 950 330 950 360 {}
C {lab_pin.sym} 950 360 0 1 {name=l36 lab=vss}
T {m5 in strong inversion in both ranges, vcas = vdd - vsg5.
action-potential range, 200 nA: vsd1 = vsg5 - vsg2 near 0.23 V.
lfp range, 100 nA: vsg2 of a 10 nA unit falls more than vsg5,
so vsd1 stays 0.215 to 0.24 V at every corner and every m1 is
saturated, which a cascode's ageing then barely moves. at fast
vsg1 is only 0.25 V and the diode's own cascode goes into
triode, so the diode's vsd1 sits near vsg1 (bias note)} -120 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=xm5
l=6u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 220 570 220 540 {}
C {lab_pin.sym} 220 540 0 1 {name=l41 lab=vdd}
N 220 630 220 660 {}
C {lab_pin.sym} 220 660 0 1 {name=l42 lab=vcas}
N 180 600 140 600 {}
C {lab_pin.sym} 140 600 0 0 {name=l43 lab=vcas}
N 220 600 260 600 {}
C {lab_pin.sym} 260 600 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=xmip
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 1720 570 1720 540 {}
C {lab_pin.sym} 1720 540 0 1 {name=l69 lab=vdd}
N 1720 630 1720 660 {}
C {lab_pin.sym} 1720 660 0 1 {name=l70 lab=lfpb}
N 1680 600 1640 600 {}
C {lab_pin.sym} 1640 600 0 0 {name=l71 lab=lfp}
N 1720 600 1760 600 {}
C {lab_pin.sym} 1760 600 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=xmin
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1920 570 1920 540 {}
C {lab_pin.sym} 1920 540 0 1 {name=l73 lab=lfpb}
N 1920 630 1920 660 {}
C {lab_pin.sym} 1920 660 0 1 {name=l74 lab=vss}
N 1880 600 1840 600 {}
C {lab_pin.sym} 1840 600 0 0 {name=l75 lab=lfp}
N 1920 600 1960 600 {}
C {lab_pin.sym} 1960 600 0 1 {name=l76 lab=vss}
T {vswh branch, 100 nA in both ranges
long pmos and nmos diodes} -120 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=xmb3
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 20 870 20 840 {}
C {lab_pin.sym} 20 840 0 1 {name=l77 lab=vdd}
N 20 930 20 960 {}
C {lab_pin.sym} 20 960 0 1 {name=l78 lab=vswh}
N -20 900 -60 900 {}
C {lab_pin.sym} -60 900 0 0 {name=l79 lab=vbp}
N 20 900 60 900 {}
C {lab_pin.sym} 60 900 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=xmwl0
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 220 870 220 840 {}
C {lab_pin.sym} 220 840 0 1 {name=l81 lab=vdd}
N 220 930 220 960 {}
C {lab_pin.sym} 220 960 0 1 {name=l82 lab=nwl}
N 180 900 140 900 {}
C {lab_pin.sym} 140 900 0 0 {name=l83 lab=vbp}
N 220 900 260 900 {}
C {lab_pin.sym} 260 900 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=xmswl
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 420 870 420 840 {}
C {lab_pin.sym} 420 840 0 1 {name=l85 lab=nwl}
N 420 930 420 960 {}
C {lab_pin.sym} 420 960 0 1 {name=l86 lab=vswh}
N 380 900 340 900 {}
C {lab_pin.sym} 340 900 0 0 {name=l87 lab=lfpb}
N 420 900 460 900 {}
C {lab_pin.sym} 460 900 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=xmw1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 620 870 620 840 {}
C {lab_pin.sym} 620 840 0 1 {name=l89 lab=vswh}
N 620 930 620 960 {}
C {lab_pin.sym} 620 960 0 1 {name=l90 lab=nw}
N 580 900 540 900 {}
C {lab_pin.sym} 540 900 0 0 {name=l91 lab=nw}
N 620 900 660 900 {}
C {lab_pin.sym} 660 900 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=xmw2
l=20u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 820 870 820 840 {}
C {lab_pin.sym} 820 840 0 1 {name=l93 lab=nw}
N 820 930 820 960 {}
C {lab_pin.sym} 820 960 0 1 {name=l94 lab=vss}
N 780 900 740 900 {}
C {lab_pin.sym} 740 900 0 0 {name=l95 lab=nw}
N 820 900 860 900 {}
C {lab_pin.sym} 860 900 0 1 {name=l96 lab=vss}
T {decap on vswh
holds it while
19 drivers switch} 980 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=xmcw
l=5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1120 870 1120 840 {}
C {lab_pin.sym} 1120 840 0 1 {name=l97 lab=vss}
N 1120 930 1120 960 {}
C {lab_pin.sym} 1120 960 0 1 {name=l98 lab=vss}
N 1080 900 1040 900 {}
C {lab_pin.sym} 1040 900 0 0 {name=l99 lab=vswh}
N 1120 900 1160 900 {}
C {lab_pin.sym} 1160 900 0 1 {name=l100 lab=vss}
T {start path. a cascoded replica of one unit (xmr1, xmr2) is set against 2/3 of a bare copy
(xmd1 into three nmos diodes, two of them mirrored). while the cascodes conduct, the replica
wins, sense sits near vdd and xmst has vgs of -0.26 V or lower at every corner, so the bias keeps
no loop. when vcas holds the cascodes off, as after a reference start or the change from the lfp
range, sense falls and xmst pulls vcas down until the replica conducts again. xmsm limits that
to a few hundred copies' current, and to nothing while there is no reference} -120 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=xmr1
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 20 1170 20 1140 {}
C {lab_pin.sym} 20 1140 0 1 {name=l101 lab=vdd}
N 20 1230 20 1260 {}
C {lab_pin.sym} 20 1260 0 1 {name=l102 lab=nrep}
N -20 1200 -60 1200 {}
C {lab_pin.sym} -60 1200 0 0 {name=l103 lab=vbp}
N 20 1200 60 1200 {}
C {lab_pin.sym} 60 1200 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=xmr2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 20 1470 20 1440 {}
C {lab_pin.sym} 20 1440 0 1 {name=l105 lab=nrep}
N 20 1530 20 1560 {}
C {lab_pin.sym} 20 1560 0 1 {name=l106 lab=sense}
N -20 1500 -60 1500 {}
C {lab_pin.sym} -60 1500 0 0 {name=l107 lab=vcas}
N 20 1500 60 1500 {}
C {lab_pin.sym} 60 1500 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=xmd1
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 320 1170 320 1140 {}
C {lab_pin.sym} 320 1140 0 1 {name=l109 lab=vdd}
N 320 1230 320 1260 {}
C {lab_pin.sym} 320 1260 0 1 {name=l110 lab=nref}
N 280 1200 240 1200 {}
C {lab_pin.sym} 240 1200 0 0 {name=l111 lab=vbp}
N 320 1200 360 1200 {}
C {lab_pin.sym} 360 1200 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=xmnd0
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 320 1470 320 1440 {}
C {lab_pin.sym} 320 1440 0 1 {name=l113 lab=nref}
N 320 1530 320 1560 {}
C {lab_pin.sym} 320 1560 0 1 {name=l114 lab=vss}
N 280 1500 240 1500 {}
C {lab_pin.sym} 240 1500 0 0 {name=l115 lab=nref}
N 320 1500 360 1500 {}
C {lab_pin.sym} 360 1500 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=xmns0
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 620 1470 620 1440 {}
C {lab_pin.sym} 620 1440 0 1 {name=l117 lab=sense}
N 620 1530 620 1560 {}
C {lab_pin.sym} 620 1560 0 1 {name=l118 lab=vss}
N 580 1500 540 1500 {}
C {lab_pin.sym} 540 1500 0 0 {name=l119 lab=nref}
N 620 1500 660 1500 {}
C {lab_pin.sym} 660 1500 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=xmst
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 920 1170 920 1140 {}
C {lab_pin.sym} 920 1140 0 1 {name=l121 lab=vcas}
N 920 1230 920 1260 {}
C {lab_pin.sym} 920 1260 0 1 {name=l122 lab=nstart}
N 880 1200 840 1200 {}
C {lab_pin.sym} 840 1200 0 0 {name=l123 lab=sense}
N 920 1200 960 1200 {}
C {lab_pin.sym} 960 1200 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=xmsm
l=1u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 920 1470 920 1440 {}
C {lab_pin.sym} 920 1440 0 1 {name=l125 lab=nstart}
N 920 1530 920 1560 {}
C {lab_pin.sym} 920 1560 0 1 {name=l126 lab=vss}
N 880 1500 840 1500 {}
C {lab_pin.sym} 840 1500 0 0 {name=l127 lab=nref}
N 920 1500 960 1500 {}
C {lab_pin.sym} 960 1500 0 1 {name=l128 lab=vss}
T {xmbl1 to xmbl7: copies of xmbl0 on the same nets, each its own device
so that each draws its own mismatch} 500 1670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=xmbl1
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 520 1830 0 1 {name=lc1 lab=nl}
C {lab_pin.sym} 480 1800 0 0 {name=lc2 lab=vbp}
C {lab_pin.sym} 520 1770 0 1 {name=lc3 lab=vdd}
C {lab_pin.sym} 520 1800 0 1 {name=lc4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1800 0 0 {name=xmbl2
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 720 1830 0 1 {name=lc5 lab=nl}
C {lab_pin.sym} 680 1800 0 0 {name=lc6 lab=vbp}
C {lab_pin.sym} 720 1770 0 1 {name=lc7 lab=vdd}
C {lab_pin.sym} 720 1800 0 1 {name=lc8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=xmbl3
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 920 1830 0 1 {name=lc9 lab=nl}
C {lab_pin.sym} 880 1800 0 0 {name=lc10 lab=vbp}
C {lab_pin.sym} 920 1770 0 1 {name=lc11 lab=vdd}
C {lab_pin.sym} 920 1800 0 1 {name=lc12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1800 0 0 {name=xmbl4
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 1120 1830 0 1 {name=lc13 lab=nl}
C {lab_pin.sym} 1080 1800 0 0 {name=lc14 lab=vbp}
C {lab_pin.sym} 1120 1770 0 1 {name=lc15 lab=vdd}
C {lab_pin.sym} 1120 1800 0 1 {name=lc16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1800 0 0 {name=xmbl5
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 1320 1830 0 1 {name=lc17 lab=nl}
C {lab_pin.sym} 1280 1800 0 0 {name=lc18 lab=vbp}
C {lab_pin.sym} 1320 1770 0 1 {name=lc19 lab=vdd}
C {lab_pin.sym} 1320 1800 0 1 {name=lc20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=xmbl6
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 1520 1830 0 1 {name=lc21 lab=nl}
C {lab_pin.sym} 1480 1800 0 0 {name=lc22 lab=vbp}
C {lab_pin.sym} 1520 1770 0 1 {name=lc23 lab=vdd}
C {lab_pin.sym} 1520 1800 0 1 {name=lc24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1800 0 0 {name=xmbl7
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 1720 1830 0 1 {name=lc25 lab=nl}
C {lab_pin.sym} 1680 1800 0 0 {name=lc26 lab=vbp}
C {lab_pin.sym} 1720 1770 0 1 {name=lc27 lab=vdd}
C {lab_pin.sym} 1720 1800 0 1 {name=lc28 lab=vdd}
T {xmwl1 to xmwl8: copies of xmwl0 on the same nets, each its own device
so that each draws its own mismatch} 200 1870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=xmwl1
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 220 2030 0 1 {name=lc29 lab=nwl}
C {lab_pin.sym} 180 2000 0 0 {name=lc30 lab=vbp}
C {lab_pin.sym} 220 1970 0 1 {name=lc31 lab=vdd}
C {lab_pin.sym} 220 2000 0 1 {name=lc32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=xmwl2
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 420 2030 0 1 {name=lc33 lab=nwl}
C {lab_pin.sym} 380 2000 0 0 {name=lc34 lab=vbp}
C {lab_pin.sym} 420 1970 0 1 {name=lc35 lab=vdd}
C {lab_pin.sym} 420 2000 0 1 {name=lc36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=xmwl3
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 620 2030 0 1 {name=lc37 lab=nwl}
C {lab_pin.sym} 580 2000 0 0 {name=lc38 lab=vbp}
C {lab_pin.sym} 620 1970 0 1 {name=lc39 lab=vdd}
C {lab_pin.sym} 620 2000 0 1 {name=lc40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=xmwl4
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 820 2030 0 1 {name=lc41 lab=nwl}
C {lab_pin.sym} 780 2000 0 0 {name=lc42 lab=vbp}
C {lab_pin.sym} 820 1970 0 1 {name=lc43 lab=vdd}
C {lab_pin.sym} 820 2000 0 1 {name=lc44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=xmwl5
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 1020 2030 0 1 {name=lc45 lab=nwl}
C {lab_pin.sym} 980 2000 0 0 {name=lc46 lab=vbp}
C {lab_pin.sym} 1020 1970 0 1 {name=lc47 lab=vdd}
C {lab_pin.sym} 1020 2000 0 1 {name=lc48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=xmwl6
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 1220 2030 0 1 {name=lc49 lab=nwl}
C {lab_pin.sym} 1180 2000 0 0 {name=lc50 lab=vbp}
C {lab_pin.sym} 1220 1970 0 1 {name=lc51 lab=vdd}
C {lab_pin.sym} 1220 2000 0 1 {name=lc52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=xmwl7
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 1420 2030 0 1 {name=lc53 lab=nwl}
C {lab_pin.sym} 1380 2000 0 0 {name=lc54 lab=vbp}
C {lab_pin.sym} 1420 1970 0 1 {name=lc55 lab=vdd}
C {lab_pin.sym} 1420 2000 0 1 {name=lc56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=xmwl8
l=7u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 1620 2030 0 1 {name=lc57 lab=nwl}
C {lab_pin.sym} 1580 2000 0 0 {name=lc58 lab=vbp}
C {lab_pin.sym} 1620 1970 0 1 {name=lc59 lab=vdd}
C {lab_pin.sym} 1620 2000 0 1 {name=lc60 lab=vdd}
T {xmnd1 to xmnd2: copies of xmnd0 on the same nets, each its own device
so that each draws its own mismatch} 300 2070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=xmnd1
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {lab_pin.sym} 320 2170 0 1 {name=lc61 lab=nref}
C {lab_pin.sym} 280 2200 0 0 {name=lc62 lab=nref}
C {lab_pin.sym} 320 2230 0 1 {name=lc63 lab=vss}
C {lab_pin.sym} 320 2200 0 1 {name=lc64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2200 0 0 {name=xmnd2
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {lab_pin.sym} 520 2170 0 1 {name=lc65 lab=nref}
C {lab_pin.sym} 480 2200 0 0 {name=lc66 lab=nref}
C {lab_pin.sym} 520 2230 0 1 {name=lc67 lab=vss}
C {lab_pin.sym} 520 2200 0 1 {name=lc68 lab=vss}
T {xmns1: a copy of xmns0 on the same nets, its own device
so that it draws its own mismatch} 600 2270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=xmns1
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {lab_pin.sym} 620 2370 0 1 {name=lc69 lab=sense}
C {lab_pin.sym} 580 2400 0 0 {name=lc70 lab=nref}
C {lab_pin.sym} 620 2430 0 1 {name=lc71 lab=vss}
C {lab_pin.sym} 620 2400 0 1 {name=lc72 lab=vss}
T {trickle into vswh, 29 to 38 nA over the corners with its gate on vss and
no reference at all. while the bias is empty it holds vswh about 0.2 V below
its operating level instead of near vss, so the off output switches stay
off when the start path turns the cells on, and vswh then only rises slowly
with its branch. a pull-up on sense that lifted vswh by 0.76 V as the
start path acted put that edge into the dumped output (bias note)} 1300 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=xmwu
l=100u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 1420 870 1420 840 {}
C {lab_pin.sym} 1420 840 0 1 {name=lwu1 lab=vdd}
N 1420 930 1420 960 {}
C {lab_pin.sym} 1420 960 0 1 {name=lwu2 lab=vswh}
N 1380 900 1340 900 {}
C {lab_pin.sym} 1340 900 0 0 {name=lwu3 lab=vss}
N 1420 900 1460 900 {}
C {lab_pin.sym} 1460 900 0 1 {name=lwu4 lab=vdd}
