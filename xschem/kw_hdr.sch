v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kw_hdr header and steering switch} -40 -140 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSNS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDDAR}
C {ipin.sym} -200 120 0 0 {name=p4 lab=TEST}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MH
l=0.13u
w=600u
ng=60
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=VDDAR}
C {lab_pin.sym} 180 0 0 1 {name=l2 sig_type=std_logic lab=HG}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {header, 60 x 10 um for R_on under 8 ohm at ss 1.08 V} 140 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MS
l=0.13u
w=240u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l5 sig_type=std_logic lab=VDDAR}
C {lab_pin.sym} 600 0 0 1 {name=l6 sig_type=std_logic lab=SG}
C {lab_pin.sym} 640 -30 0 0 {name=l7 sig_type=std_logic lab=VSNS}
C {lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {steering switch, R_on under 20 ohm} 560 55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CD1
model=cap_cmim
w=28e-6
l=28e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 sig_type=std_logic lab=VDDAR}
C {lab_pin.sym} 1040 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {rail decap, 1.2 pF each} 980 55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 0 0 0 {name=CD2
model=cap_cmim
w=28e-6
l=28e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l11 sig_type=std_logic lab=VDDAR}
C {lab_pin.sym} 1460 30 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=MTP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 30 0 0 {name=l13 sig_type=std_logic lab=TEST_N}
C {lab_pin.sym} 1860 0 0 1 {name=l14 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 1900 -30 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1900 0 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {input inverter} 1820 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MTN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l17 sig_type=std_logic lab=TEST_N}
C {lab_pin.sym} 2280 0 0 1 {name=l18 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 2320 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MSP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l21 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 180 260 0 1 {name=l22 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 220 230 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 260 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {NOR of TEST and HG} 140 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=MSP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l25 sig_type=std_logic lab=SN}
C {lab_pin.sym} 600 260 0 1 {name=l26 sig_type=std_logic lab=HG}
C {lab_pin.sym} 640 230 0 0 {name=l27 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 640 260 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MSN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l29 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1020 260 0 1 {name=l30 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 1060 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=MSN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l33 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1440 260 0 1 {name=l34 sig_type=std_logic lab=HG}
C {lab_pin.sym} 1480 290 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 260 0 0 {name=MSB1P
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 290 0 0 {name=l37 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1860 260 0 1 {name=l38 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1900 230 0 0 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1900 260 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {MS gate buffer} 1820 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 260 0 0 {name=MSB1N
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 230 0 0 {name=l41 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2280 260 0 1 {name=l42 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2320 290 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 260 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MSB2P
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l45 sig_type=std_logic lab=SG}
C {lab_pin.sym} 180 520 0 1 {name=l46 sig_type=std_logic lab=SB}
C {lab_pin.sym} 220 490 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 520 0 0 {name=l48 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 520 0 0 {name=MSB2N
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l49 sig_type=std_logic lab=SG}
C {lab_pin.sym} 600 520 0 1 {name=l50 sig_type=std_logic lab=SB}
C {lab_pin.sym} 640 550 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 520 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MHP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 550 0 0 {name=l53 sig_type=std_logic lab=HN1}
C {lab_pin.sym} 1020 520 0 1 {name=l54 sig_type=std_logic lab=TEST_N}
C {lab_pin.sym} 1060 490 0 0 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 520 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {NOR of TEST_N and SG} 980 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 520 0 0 {name=MHP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 550 0 0 {name=l57 sig_type=std_logic lab=HN}
C {lab_pin.sym} 1440 520 0 1 {name=l58 sig_type=std_logic lab=SG}
C {lab_pin.sym} 1480 490 0 0 {name=l59 sig_type=std_logic lab=HN1}
C {lab_pin.sym} 1480 520 0 0 {name=l60 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 520 0 0 {name=MHN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 490 0 0 {name=l61 sig_type=std_logic lab=HN}
C {lab_pin.sym} 1860 520 0 1 {name=l62 sig_type=std_logic lab=TEST_N}
C {lab_pin.sym} 1900 550 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 520 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 520 0 0 {name=MHN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 490 0 0 {name=l65 sig_type=std_logic lab=HN}
C {lab_pin.sym} 2280 520 0 1 {name=l66 sig_type=std_logic lab=SG}
C {lab_pin.sym} 2320 550 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 520 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=MHB1P
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l69 sig_type=std_logic lab=HB}
C {lab_pin.sym} 180 780 0 1 {name=l70 sig_type=std_logic lab=HN}
C {lab_pin.sym} 220 750 0 0 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 780 0 0 {name=l72 sig_type=std_logic lab=VDDA}
T {MH gate buffer, about 1 pF load} 140 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 780 0 0 {name=MHB1N
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l73 sig_type=std_logic lab=HB}
C {lab_pin.sym} 600 780 0 1 {name=l74 sig_type=std_logic lab=HN}
C {lab_pin.sym} 640 810 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 780 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MHB2P
l=0.13u
w=30u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 810 0 0 {name=l77 sig_type=std_logic lab=HG}
C {lab_pin.sym} 1020 780 0 1 {name=l78 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1060 750 0 0 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 780 0 0 {name=l80 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 780 0 0 {name=MHB2N
l=0.13u
w=15u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l81 sig_type=std_logic lab=HG}
C {lab_pin.sym} 1440 780 0 1 {name=l82 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1480 810 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 780 0 0 {name=l84 sig_type=std_logic lab=VSS}
