v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Word-line driver} -560 -260 0 0 0.5 0.5 {}
C {ipin.sym} -500 -160 0 0 {name=p1 lab=WLI}
C {ipin.sym} -500 -120 0 0 {name=p2 lab=TEST}
C {iopin.sym} -500 -80 0 0 {name=p3 lab=IWLT}
C {opin.sym} -500 -40 0 0 {name=p4 lab=WL}
C {iopin.sym} -500 0 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -500 40 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MINP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -120 0 0 {name=l2 sig_type=std_logic lab=WLI}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=WLIN}
C {lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {input inverter, drives the pull-down and NANDs} 90 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -120 0 0 {name=MINN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -150 0 1 {name=l5 sig_type=std_logic lab=WLIN}
C {lab_pin.sym} 400 -120 0 0 {name=l6 sig_type=std_logic lab=WLI}
C {lab_pin.sym} 440 -90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -120 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {half the pMOS} 510 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -120 0 0 {name=MTNP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -150 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 -120 0 0 {name=l10 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 860 -90 0 1 {name=l11 sig_type=std_logic lab=TESTN}
C {lab_pin.sym} 860 -120 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {mode inverter, static in a write} 930 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -120 0 0 {name=MTNN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -150 0 1 {name=l13 sig_type=std_logic lab=TESTN}
C {lab_pin.sym} 1240 -120 0 0 {name=l14 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 1280 -90 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -120 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {minimum} 1350 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MFAP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 120 0 0 {name=l18 sig_type=std_logic lab=WLI}
C {lab_pin.sym} 20 150 0 1 {name=l19 sig_type=std_logic lab=GPU}
C {lab_pin.sym} 20 120 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {NAND(WLI, TESTN) for the fast pull-up, drives MPU} 90 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 120 0 0 {name=MFBP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 90 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 120 0 0 {name=l22 sig_type=std_logic lab=TESTN}
C {lab_pin.sym} 440 150 0 1 {name=l23 sig_type=std_logic lab=GPU}
C {lab_pin.sym} 440 120 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {as MFAP} 510 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=MFAN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 90 0 1 {name=l25 sig_type=std_logic lab=GPU}
C {lab_pin.sym} 820 120 0 0 {name=l26 sig_type=std_logic lab=WLI}
C {lab_pin.sym} 860 150 0 1 {name=l27 sig_type=std_logic lab=FN}
C {lab_pin.sym} 860 120 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {stack of two, doubled} 930 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 120 0 0 {name=MFBN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 90 0 1 {name=l29 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1240 120 0 0 {name=l30 sig_type=std_logic lab=TESTN}
C {lab_pin.sym} 1280 150 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 120 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {as MFAN} 1350 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MSAP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 360 0 0 {name=l34 sig_type=std_logic lab=WLI}
C {lab_pin.sym} 20 390 0 1 {name=l35 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 20 360 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {NAND(WLI, TEST) for the ramp switch, small load} 90 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 360 0 0 {name=MSBP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 330 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 360 0 0 {name=l38 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 440 390 0 1 {name=l39 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 440 360 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {as MSAP} 510 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 360 0 0 {name=MSAN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 330 0 1 {name=l41 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 820 360 0 0 {name=l42 sig_type=std_logic lab=WLI}
C {lab_pin.sym} 860 390 0 1 {name=l43 sig_type=std_logic lab=SW}
C {lab_pin.sym} 860 360 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {stack of two} 930 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 360 0 0 {name=MSBN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 330 0 1 {name=l45 sig_type=std_logic lab=SW}
C {lab_pin.sym} 1240 360 0 0 {name=l46 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 1280 390 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 360 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {as MSAN} 1350 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPU
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=GPU}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {normal rise ~100 ps with the ramp cap on WL} 90 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MPD
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 570 0 1 {name=l53 sig_type=std_logic lab=WL}
C {lab_pin.sym} 400 600 0 0 {name=l54 sig_type=std_logic lab=WLIN}
C {lab_pin.sym} 440 630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {strong fall in both modes} 510 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MMD
l=1u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 570 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 600 0 0 {name=l58 sig_type=std_logic lab=IWLT}
C {lab_pin.sym} 860 630 0 1 {name=l59 sig_type=std_logic lab=IWLT}
C {lab_pin.sym} 860 600 0 1 {name=l60 sig_type=std_logic lab=VDDA}
T {mirror diode for IWLT, 16 times the ramp source} 930 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MMO
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 570 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1240 600 0 0 {name=l62 sig_type=std_logic lab=IWLT}
C {lab_pin.sym} 1280 630 0 1 {name=l63 sig_type=std_logic lab=RMP}
C {lab_pin.sym} 1280 600 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {ramp source, IWLT/16, ~0.6 uA at tt, far above the driver's few nA off at ff 85 C} 1350 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MSW
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 1 {name=l65 sig_type=std_logic lab=RMP}
C {lab_pin.sym} -20 840 0 0 {name=l66 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 20 870 0 1 {name=l67 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 840 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {ramp switch, minimum L, low drop} 90 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 840 0 0 {name=CWL
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 810 0 1 {name=l69 sig_type=std_logic lab=WL}
C {lab_pin.sym} 420 870 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {ramp cap, ~1 V/us with the source: the cells flip quasi-statically, so the held peak is the pull-up current at the trip point} 510 790 0 0 0.2 0.2 {}
