v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Load of the other 63 rows} -560 -260 0 0 0.5 0.5 {}
C {iopin.sym} -500 -160 0 0 {name=p1 lab=BL0}
C {iopin.sym} -500 -120 0 0 {name=p2 lab=BL1}
C {iopin.sym} -500 -80 0 0 {name=p3 lab=BL2}
C {iopin.sym} -500 -40 0 0 {name=p4 lab=BL3}
C {iopin.sym} -500 0 0 0 {name=p5 lab=BL4}
C {iopin.sym} -500 40 0 0 {name=p6 lab=BL5}
C {iopin.sym} -500 80 0 0 {name=p7 lab=BL6}
C {iopin.sym} -500 120 0 0 {name=p8 lab=BL7}
C {iopin.sym} -500 160 0 0 {name=p9 lab=BL8}
C {iopin.sym} -500 200 0 0 {name=p10 lab=BL9}
C {iopin.sym} -500 240 0 0 {name=p11 lab=BL10}
C {iopin.sym} -500 280 0 0 {name=p12 lab=BL11}
C {iopin.sym} -500 320 0 0 {name=p13 lab=BL12}
C {iopin.sym} -500 360 0 0 {name=p14 lab=BL13}
C {iopin.sym} -500 400 0 0 {name=p15 lab=BL14}
C {iopin.sym} -500 440 0 0 {name=p16 lab=BL15}
C {iopin.sym} -500 480 0 0 {name=p17 lab=BLB0}
C {iopin.sym} -500 520 0 0 {name=p18 lab=BLB1}
C {iopin.sym} -500 560 0 0 {name=p19 lab=BLB2}
C {iopin.sym} -500 600 0 0 {name=p20 lab=BLB3}
C {iopin.sym} -500 640 0 0 {name=p21 lab=BLB4}
C {iopin.sym} -500 680 0 0 {name=p22 lab=BLB5}
C {iopin.sym} -500 720 0 0 {name=p23 lab=BLB6}
C {iopin.sym} -500 760 0 0 {name=p24 lab=BLB7}
C {iopin.sym} -500 800 0 0 {name=p25 lab=BLB8}
C {iopin.sym} -500 840 0 0 {name=p26 lab=BLB9}
C {iopin.sym} -500 880 0 0 {name=p27 lab=BLB10}
C {iopin.sym} -500 920 0 0 {name=p28 lab=BLB11}
C {iopin.sym} -500 960 0 0 {name=p29 lab=BLB12}
C {iopin.sym} -500 1000 0 0 {name=p30 lab=BLB13}
C {iopin.sym} -500 1040 0 0 {name=p31 lab=BLB14}
C {iopin.sym} -500 1080 0 0 {name=p32 lab=BLB15}
C {iopin.sym} -500 1120 0 0 {name=p33 lab=VDDAR}
C {iopin.sym} -500 1160 0 0 {name=p34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MBL0
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=BL0}
C {lab_pin.sym} -20 -120 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {63 off access devices of cell size, cell side at 0} 90 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -120 0 0 {name=MBL1
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -150 0 1 {name=l5 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 400 -120 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -120 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {as MBL0} 510 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -120 0 0 {name=MBL2
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -150 0 1 {name=l9 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 820 -120 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -90 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -120 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {as MBL0} 930 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -120 0 0 {name=MBL3
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -150 0 1 {name=l13 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 1240 -120 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -90 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -120 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {as MBL0} 1350 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -120 0 0 {name=MBL4
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -150 0 1 {name=l17 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 1660 -120 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -90 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -120 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {as MBL0} 1770 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -120 0 0 {name=MBL5
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -150 0 1 {name=l21 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 2080 -120 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -90 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -120 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {as MBL0} 2190 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -120 0 0 {name=MBL6
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2540 -150 0 1 {name=l25 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 2500 -120 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 -90 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 -120 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {as MBL0} 2610 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -120 0 0 {name=MBL7
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2960 -150 0 1 {name=l29 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 2920 -120 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 -90 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 -120 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {as MBL0} 3030 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MBL8
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l33 sig_type=std_logic lab=BL8}
C {lab_pin.sym} -20 120 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {as MBL0} 90 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 120 0 0 {name=MBL9
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 90 0 1 {name=l37 sig_type=std_logic lab=BL9}
C {lab_pin.sym} 400 120 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 150 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 120 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {as MBL0} 510 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=MBL10
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 90 0 1 {name=l41 sig_type=std_logic lab=BL10}
C {lab_pin.sym} 820 120 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 150 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 120 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {as MBL0} 930 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 120 0 0 {name=MBL11
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 90 0 1 {name=l45 sig_type=std_logic lab=BL11}
C {lab_pin.sym} 1240 120 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 150 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 120 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {as MBL0} 1350 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 120 0 0 {name=MBL12
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 90 0 1 {name=l49 sig_type=std_logic lab=BL12}
C {lab_pin.sym} 1660 120 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 150 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 120 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {as MBL0} 1770 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 0 {name=MBL13
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 90 0 1 {name=l53 sig_type=std_logic lab=BL13}
C {lab_pin.sym} 2080 120 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 150 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 120 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {as MBL0} 2190 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 120 0 0 {name=MBL14
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2540 90 0 1 {name=l57 sig_type=std_logic lab=BL14}
C {lab_pin.sym} 2500 120 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 150 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 120 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {as MBL0} 2610 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 120 0 0 {name=MBL15
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2960 90 0 1 {name=l61 sig_type=std_logic lab=BL15}
C {lab_pin.sym} 2920 120 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 150 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 120 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {as MBL0} 3030 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MBB0
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 1 {name=l65 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} -20 360 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 390 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {63 off access devices on BLB} 90 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 360 0 0 {name=MBB1
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 330 0 1 {name=l69 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 400 360 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 390 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 360 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {as MBB0} 510 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 360 0 0 {name=MBB2
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 330 0 1 {name=l73 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 820 360 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 390 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 360 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {as MBB0} 930 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 360 0 0 {name=MBB3
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 330 0 1 {name=l77 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 1240 360 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 390 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 360 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {as MBB0} 1350 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 360 0 0 {name=MBB4
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 330 0 1 {name=l81 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 1660 360 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 390 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 360 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {as MBB0} 1770 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 360 0 0 {name=MBB5
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 330 0 1 {name=l85 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 2080 360 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 390 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 360 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {as MBB0} 2190 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 360 0 0 {name=MBB6
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2540 330 0 1 {name=l89 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 2500 360 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 390 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 360 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {as MBB0} 2610 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 360 0 0 {name=MBB7
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2960 330 0 1 {name=l93 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 2920 360 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 390 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 360 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {as MBB0} 3030 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MBB8
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l97 sig_type=std_logic lab=BLB8}
C {lab_pin.sym} -20 600 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 630 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {as MBB0} 90 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MBB9
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 570 0 1 {name=l101 sig_type=std_logic lab=BLB9}
C {lab_pin.sym} 400 600 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 630 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 600 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {as MBB0} 510 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MBB10
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 570 0 1 {name=l105 sig_type=std_logic lab=BLB10}
C {lab_pin.sym} 820 600 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 630 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 600 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {as MBB0} 930 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MBB11
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 570 0 1 {name=l109 sig_type=std_logic lab=BLB11}
C {lab_pin.sym} 1240 600 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 630 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 600 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {as MBB0} 1350 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MBB12
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 570 0 1 {name=l113 sig_type=std_logic lab=BLB12}
C {lab_pin.sym} 1660 600 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 630 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 600 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {as MBB0} 1770 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MBB13
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 570 0 1 {name=l117 sig_type=std_logic lab=BLB13}
C {lab_pin.sym} 2080 600 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 630 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {as MBB0} 2190 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 600 0 0 {name=MBB14
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2540 570 0 1 {name=l121 sig_type=std_logic lab=BLB14}
C {lab_pin.sym} 2500 600 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 630 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 600 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {as MBB0} 2610 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 600 0 0 {name=MBB15
l=0.13u
w=0.3u
ng=1
m=63
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2960 570 0 1 {name=l125 sig_type=std_logic lab=BLB15}
C {lab_pin.sym} 2920 600 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 630 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 600 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {as MBB0} 3030 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPUOFF
l=0.13u
w=0.15u
ng=1
m=1008
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 1 {name=l129 sig_type=std_logic lab=VDDAR}
C {lab_pin.sym} -20 840 0 0 {name=l130 sig_type=std_logic lab=VDDAR}
C {lab_pin.sym} 20 870 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l132 sig_type=std_logic lab=VDDAR}
T {off pull-ups of 1008 cells} 90 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 840 0 0 {name=MPUON
l=0.13u
w=0.15u
ng=1
m=1008
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 810 0 1 {name=l133 sig_type=std_logic lab=VDDAR}
C {lab_pin.sym} 400 840 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 870 0 1 {name=l135 sig_type=std_logic lab=VDDAR}
C {lab_pin.sym} 440 840 0 1 {name=l136 sig_type=std_logic lab=VDDAR}
T {on pull-ups, gate at the 0 node} 510 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 840 0 0 {name=MPDOFF
l=0.13u
w=0.36u
ng=1
m=1008
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 810 0 1 {name=l137 sig_type=std_logic lab=VDDAR}
C {lab_pin.sym} 820 840 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 870 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 840 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {off pull-downs under the 1 node} 930 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 840 0 0 {name=MPGOFF
l=0.13u
w=0.3u
ng=1
m=1008
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 810 0 1 {name=l141 sig_type=std_logic lab=VDDAR}
C {lab_pin.sym} 1240 840 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 870 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 840 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {access device junction on the 1 node} 1350 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 840 0 0 {name=CRAIL
model=cparasitic
C=150f
spiceprefix=X
}
C {lab_pin.sym} 1680 810 0 1 {name=l145 sig_type=std_logic lab=VDDAR}
C {lab_pin.sym} 1680 870 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {rail grid over 63 rows} 1770 790 0 0 0.2 0.2 {}
