v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kw_ivs current-to-voltage stage} -40 -140 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSNS}
C {opin.sym} -200 80 0 0 {name=p3 lab=VIV}
C {opin.sym} -200 120 0 0 {name=p4 lab=VZ}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ISNK}
C {ipin.sym} -200 200 0 0 {name=p6 lab=EN}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rsil.sym} 200 0 0 0 {name=RS
w=4e-6
l=113.28u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=VSNS}
T {sense resistor, 200 ohm, 4 um wide for 1 mA} 140 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 0 0 0 {name=RGA
w=0.5e-6
l=727.26u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 30 0 0 {name=l4 sig_type=std_logic lab=A}
T {R_G, 10 kohm} 560 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1040 0 0 0 {name=RGB
w=0.5e-6
l=727.26u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l5 sig_type=std_logic lab=VSNS}
C {lab_pin.sym} 1040 30 0 0 {name=l6 sig_type=std_logic lab=B}
T {R_G, 10 kohm} 980 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=M1
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l7 sig_type=std_logic lab=G}
C {lab_pin.sym} 1440 0 0 1 {name=l8 sig_type=std_logic lab=G}
C {lab_pin.sym} 1480 -30 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 1480 0 0 0 {name=l10 sig_type=std_logic lab=VDDA}
T {common-gate pair, 4 uA each} 1400 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=M2
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 30 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 1860 0 0 1 {name=l12 sig_type=std_logic lab=G}
C {lab_pin.sym} 1900 -30 0 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 1900 0 0 0 {name=l14 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M5
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 30 0 0 {name=l15 sig_type=std_logic lab=VIV}
C {lab_pin.sym} 2280 0 0 1 {name=l16 sig_type=std_logic lab=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 2320 0 0 0 {name=l18 sig_type=std_logic lab=VDDA}
T {output device, carries I_Z + V(RS)/R_G} 2240 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 260 0 0 {name=ROUT
w=0.5e-6
l=1310.12u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 230 0 0 {name=l19 sig_type=std_logic lab=VIV}
C {lab_pin.sym} 200 290 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {R_OUT, 18 kohm, G = 1.8} 140 315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 260 0 0 {name=CC
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 290 0 0 {name=l22 sig_type=std_logic lab=VDDA}
T {loop compensation, 40 fF} 560 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MP0
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l23 sig_type=std_logic lab=ISNK}
C {lab_pin.sym} 1020 260 0 1 {name=l24 sig_type=std_logic lab=ISNK}
C {lab_pin.sym} 1060 230 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 260 0 0 {name=l26 sig_type=std_logic lab=VDDA}
T {takes the 10 uA reference} 980 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=MP1
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 290 0 0 {name=l27 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1440 260 0 1 {name=l28 sig_type=std_logic lab=ISNK}
C {lab_pin.sym} 1480 230 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 260 0 0 {name=l30 sig_type=std_logic lab=VDDA}
T {4 uA into the nMOS reference} 1400 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 260 0 0 {name=MPZ
l=4u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 290 0 0 {name=l31 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 1860 260 0 1 {name=l32 sig_type=std_logic lab=ISNK}
C {lab_pin.sym} 1900 230 0 0 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1900 260 0 0 {name=l34 sig_type=std_logic lab=VDDA}
T {replica I_Z, 6 uA} 1820 315 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2300 260 0 0 {name=ROUTZ
w=0.5e-6
l=1310.12u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2300 230 0 0 {name=l35 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 2300 290 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {replica R_OUT} 2240 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MN0
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l37 sig_type=std_logic lab=NB}
C {lab_pin.sym} 180 520 0 1 {name=l38 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 550 0 0 {name=l39 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 220 520 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {sink reference, 4 uA} 140 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 520 0 0 {name=MN1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l41 sig_type=std_logic lab=G}
C {lab_pin.sym} 600 520 0 1 {name=l42 sig_type=std_logic lab=NB}
C {lab_pin.sym} 640 550 0 0 {name=l43 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 640 520 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {pair sinks, 4 uA} 560 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MN2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l45 sig_type=std_logic lab=X}
C {lab_pin.sym} 1020 520 0 1 {name=l46 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 550 0 0 {name=l47 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1060 520 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=MN0C
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 490 0 0 {name=l49 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1440 520 0 1 {name=l50 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1480 550 0 0 {name=l51 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1480 520 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {cascode reference} 1400 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 520 0 0 {name=MNZ
l=2u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 490 0 0 {name=l53 sig_type=std_logic lab=ZC}
C {lab_pin.sym} 1860 520 0 1 {name=l54 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1900 550 0 0 {name=l55 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1900 520 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {I_Z, 6 uA, sets VZ} 1820 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 520 0 0 {name=MNZC
l=2u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 490 0 0 {name=l57 sig_type=std_logic lab=B}
C {lab_pin.sym} 2280 520 0 1 {name=l58 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2320 550 0 0 {name=l59 sig_type=std_logic lab=ZC}
C {lab_pin.sym} 2320 520 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {cascode, MNZ at the reference's Vds} 2240 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=MEP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l61 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 180 780 0 1 {name=l62 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 750 0 0 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 780 0 0 {name=l64 sig_type=std_logic lab=VDDA}
T {enable inverter} 140 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 780 0 0 {name=MEN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l65 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 600 780 0 1 {name=l66 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 810 0 0 {name=l67 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 640 780 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MOFF1
l=3.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 810 0 0 {name=l69 sig_type=std_logic lab=ISNK}
C {lab_pin.sym} 1020 780 0 1 {name=l70 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 750 0 0 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 780 0 0 {name=l72 sig_type=std_logic lab=VDDA}
T {off state: pMOS gates to VDDA, ISNK only weakly because kw_bias holds its sink off} 980 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 780 0 0 {name=MOFF2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 810 0 0 {name=l73 sig_type=std_logic lab=G}
C {lab_pin.sym} 1440 780 0 1 {name=l74 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1480 750 0 0 {name=l75 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 780 0 0 {name=l76 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 780 0 0 {name=MOFF3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 810 0 0 {name=l77 sig_type=std_logic lab=X}
C {lab_pin.sym} 1860 780 0 1 {name=l78 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1900 750 0 0 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1900 780 0 0 {name=l80 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 780 0 0 {name=MOFF4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 750 0 0 {name=l81 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2280 780 0 1 {name=l82 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 2320 810 0 0 {name=l83 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 2320 780 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {off state: sink gates to FOOT, so no path bypasses the footer} 2240 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=MOFF5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l85 sig_type=std_logic lab=NC}
C {lab_pin.sym} 180 1040 0 1 {name=l86 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 220 1070 0 0 {name=l87 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 220 1040 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1040 0 0 {name=MFT1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l89 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 600 1040 0 1 {name=l90 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 1070 0 0 {name=l91 sig_type=std_logic lab=FM}
C {lab_pin.sym} 640 1040 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {footer, stacked: sets the gated current alone, 6 mV at 18 uA slow} 560 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=MFT2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l93 sig_type=std_logic lab=FM}
C {lab_pin.sym} 1020 1040 0 1 {name=l94 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 1070 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1040 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {minimum length: lv nMOS leak more per um when longer at ff 85 C} 980 1095 0 0 0.2 0.2 {}
