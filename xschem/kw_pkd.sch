v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kw_pkd peak detector} -40 -140 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=VIV}
C {opin.sym} -200 40 0 0 {name=p2 lab=HOLD}
C {ipin.sym} -200 80 0 0 {name=p3 lab=PD_RST}
C {iopin.sym} -200 120 0 0 {name=p4 lab=ITAIL}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ILIM}
C {ipin.sym} -200 200 0 0 {name=p6 lab=EN}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VDDM}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MENP
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 180 0 0 1 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=VDDM}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDDM}
T {enable inverter} 140 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MENN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 600 0 0 1 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {two short nMOS in series: short devices leak least in this kit} 560 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MENN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1020 0 0 1 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=MSW1
l=0.5u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l13 sig_type=std_logic lab=VDDX}
C {lab_pin.sym} 1440 0 0 1 {name=l14 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 1480 -30 0 0 {name=l15 sig_type=std_logic lab=VDDM}
C {lab_pin.sym} 1480 0 0 0 {name=l16 sig_type=std_logic lab=VDDM}
T {supply switch, stacked pair 48u/0.5u: 13 mV drop at slow, 6.6 nA off at fast} 1400 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=MSW2
l=0.5u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 30 0 0 {name=l17 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1860 0 0 1 {name=l18 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 1900 -30 0 0 {name=l19 sig_type=std_logic lab=VDDX}
C {lab_pin.sym} 1900 0 0 0 {name=l20 sig_type=std_logic lab=VDDM}
T {second device of the supply switch} 1820 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MPT0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l21 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 180 260 0 1 {name=l22 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 220 230 0 0 {name=l23 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 220 260 0 0 {name=l24 sig_type=std_logic lab=VDDG}
T {takes the 10 uA tail reference} 140 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=MPT1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 600 260 0 1 {name=l26 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 640 230 0 0 {name=l27 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 640 260 0 0 {name=l28 sig_type=std_logic lab=VDDG}
T {tail, 10 uA} 560 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MPL0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l29 sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 1020 260 0 1 {name=l30 sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 1060 230 0 0 {name=l31 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1060 260 0 0 {name=l32 sig_type=std_logic lab=VDDG}
T {takes the 10 uA ILIM reference} 980 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=MPB
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 290 0 0 {name=l33 sig_type=std_logic lab=BT}
C {lab_pin.sym} 1440 260 0 1 {name=l34 sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 1480 230 0 0 {name=l35 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1480 260 0 0 {name=l36 sig_type=std_logic lab=VDDG}
T {hold buffer tail, about 0.4 uA from ILIM} 1400 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 260 0 0 {name=MIV
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 290 0 0 {name=l37 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1860 260 0 1 {name=l38 sig_type=std_logic lab=VIV}
C {lab_pin.sym} 1900 230 0 0 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1900 260 0 0 {name=l40 sig_type=std_logic lab=TAIL}
T {input pair, short and wide for gm at 5 uA, body on the tail} 1820 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MIH
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l41 sig_type=std_logic lab=NB}
C {lab_pin.sym} 180 520 0 1 {name=l42 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 220 490 0 0 {name=l43 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 520 0 0 {name=l44 sig_type=std_logic lab=TAIL}
T {HOLD side; its gate charge sets the kick when VIV falls} 140 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 520 0 0 {name=MNA
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l45 sig_type=std_logic lab=NA}
C {lab_pin.sym} 600 520 0 1 {name=l46 sig_type=std_logic lab=NA}
C {lab_pin.sym} 640 550 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 520 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {pair loads, 1.5u/0.5u: NA low enough for MIV to stay saturated at VIV 0.1 V} 560 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MNB
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l49 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1020 520 0 1 {name=l50 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 550 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 520 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=MNA2
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 490 0 0 {name=l53 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1440 520 0 1 {name=l54 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1480 550 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 520 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {VIV side copy into Q} 1400 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 520 0 0 {name=MNB2
l=0.5u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 490 0 0 {name=l57 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1860 520 0 1 {name=l58 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1900 550 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 520 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {HOLD side copy, 2x, sinks from P} 1820 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=MNC1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l61 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 780 0 1 {name=l62 sig_type=std_logic lab=VC}
C {lab_pin.sym} 220 810 0 0 {name=l63 sig_type=std_logic lab=X1}
C {lab_pin.sym} 220 780 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {cascodes hold X1 and X2 equal, so both copies see one drain voltage} 140 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 780 0 0 {name=MNC2
l=0.5u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l65 sig_type=std_logic lab=P}
C {lab_pin.sym} 600 780 0 1 {name=l66 sig_type=std_logic lab=VC}
C {lab_pin.sym} 640 810 0 0 {name=l67 sig_type=std_logic lab=X2}
C {lab_pin.sym} 640 780 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MPV
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 810 0 0 {name=l69 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1020 780 0 1 {name=l70 sig_type=std_logic lab=ILIM}
C {lab_pin.sym} 1060 750 0 0 {name=l71 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1060 780 0 0 {name=l72 sig_type=std_logic lab=VDDG}
T {cascode bias, 1/8 of ILIM} 980 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 780 0 0 {name=MNV1
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l73 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1440 780 0 1 {name=l74 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1480 810 0 0 {name=l75 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1480 780 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {cascode bias stack, VM also sets the standing currents} 1400 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 780 0 0 {name=MNV2
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 750 0 0 {name=l77 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1860 780 0 1 {name=l78 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1900 810 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 780 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=MPQ
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l81 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 1040 0 1 {name=l82 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 1010 0 0 {name=l83 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 220 1040 0 0 {name=l84 sig_type=std_logic lab=VDDG}
T {same current density as MPD1, so Q sits at P's level} 140 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1040 0 0 {name=MPQ2
l=0.3u
w=3.95u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l85 sig_type=std_logic lab=P}
C {lab_pin.sym} 600 1040 0 1 {name=l86 sig_type=std_logic lab=Q}
C {lab_pin.sym} 640 1010 0 0 {name=l87 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 640 1040 0 0 {name=l88 sig_type=std_logic lab=VDDG}
T {sources 2x the VIV side into P, 1.25 % short: cancels the bleed's offset and, drawn, the kick of D and PD1 onto HOLD at the stop} 560 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1040 0 0 {name=MPD1
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l89 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 1020 1040 0 1 {name=l90 sig_type=std_logic lab=P}
C {lab_pin.sym} 1060 1010 0 0 {name=l91 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1060 1040 0 0 {name=l92 sig_type=std_logic lab=VDDG}
T {top of the P stack, carries the standing current} 980 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1040 0 0 {name=MPD2
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 1070 0 0 {name=l93 sig_type=std_logic lab=P}
C {lab_pin.sym} 1440 1040 0 1 {name=l94 sig_type=std_logic lab=P}
C {lab_pin.sym} 1480 1010 0 0 {name=l95 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 1480 1040 0 0 {name=l96 sig_type=std_logic lab=VDDG}
T {bottom of the P stack, carries only the loop current} 1400 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1040 0 0 {name=MCH
l=0.3u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 1070 0 0 {name=l97 sig_type=std_logic lab=D}
C {lab_pin.sym} 1860 1040 0 1 {name=l98 sig_type=std_logic lab=P}
C {lab_pin.sym} 1900 1010 0 0 {name=l99 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1900 1040 0 0 {name=l100 sig_type=std_logic lab=VDDG}
T {charger top, 1.5x MPD1} 1820 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MCH2
l=0.24u
w=0.27u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 1330 0 0 {name=l101 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 180 1300 0 1 {name=l102 sig_type=std_logic lab=P}
C {lab_pin.sym} 220 1270 0 0 {name=l103 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 1300 0 0 {name=l104 sig_type=std_logic lab=VDDG}
T {charger into HOLD, 1.5x MPD2, off with P at the supply} 140 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1300 0 0 {name=MSP
l=1.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 1270 0 0 {name=l105 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 600 1300 0 1 {name=l106 sig_type=std_logic lab=VM}
C {lab_pin.sym} 640 1330 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1300 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {standing current out of PD1 keeps P fast at 75 nA of charge} 560 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1300 0 0 {name=MDB
l=1.3u
w=0.46u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 0 {name=l109 sig_type=std_logic lab=D}
C {lab_pin.sym} 1020 1300 0 1 {name=l110 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1060 1330 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1300 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {bleeds D to VSS, 1.53x MSP so the loop current never stops at 75 nA of charge} 980 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1300 0 0 {name=MPOFF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 1330 0 0 {name=l113 sig_type=std_logic lab=P}
C {lab_pin.sym} 1440 1300 0 1 {name=l114 sig_type=std_logic lab=PD_RST_N}
C {lab_pin.sym} 1480 1270 0 0 {name=l115 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1480 1300 0 0 {name=l116 sig_type=std_logic lab=VDDG}
T {charger held off in reset} 1400 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 1300 0 0 {name=CH
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1880 1270 0 0 {name=l117 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1880 1330 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {C_H, 1.02 pF} 1820 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1560 0 0 {name=MR1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l119 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 180 1560 0 1 {name=l120 sig_type=std_logic lab=PD_RST}
C {lab_pin.sym} 220 1590 0 0 {name=l121 sig_type=std_logic lab=RM}
C {lab_pin.sym} 220 1560 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {reset of HOLD, T-switch with MR2} 140 1615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1560 0 0 {name=MR2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 1530 0 0 {name=l123 sig_type=std_logic lab=RM}
C {lab_pin.sym} 600 1560 0 1 {name=l124 sig_type=std_logic lab=PD_RST}
C {lab_pin.sym} 640 1590 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1560 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {reset to VSS} 560 1615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1560 0 0 {name=MRK
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 0 {name=l127 sig_type=std_logic lab=RM}
C {lab_pin.sym} 1020 1560 0 1 {name=l128 sig_type=std_logic lab=PD_RST_N}
C {lab_pin.sym} 1060 1590 0 0 {name=l129 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 1060 1560 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {holds RM at BUF while holding, so MR1 sees zero volts} 980 1615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1560 0 0 {name=MIRP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 1590 0 0 {name=l131 sig_type=std_logic lab=PD_RST_N}
C {lab_pin.sym} 1440 1560 0 1 {name=l132 sig_type=std_logic lab=PD_RST}
C {lab_pin.sym} 1480 1530 0 0 {name=l133 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1480 1560 0 0 {name=l134 sig_type=std_logic lab=VDDG}
T {reset inverter} 1400 1615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1560 0 0 {name=MIRN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 1530 0 0 {name=l135 sig_type=std_logic lab=PD_RST_N}
C {lab_pin.sym} 1860 1560 0 1 {name=l136 sig_type=std_logic lab=PD_RST}
C {lab_pin.sym} 1900 1590 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1560 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1820 0 0 {name=MB1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 1850 0 0 {name=l139 sig_type=std_logic lab=BNA}
C {lab_pin.sym} 180 1820 0 1 {name=l140 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 220 1790 0 0 {name=l141 sig_type=std_logic lab=BT}
C {lab_pin.sym} 220 1820 0 0 {name=l142 sig_type=std_logic lab=BT}
T {hold buffer, follows HOLD within a few mV} 140 1875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1820 0 0 {name=MB2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 1850 0 0 {name=l143 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 600 1820 0 1 {name=l144 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 640 1790 0 0 {name=l145 sig_type=std_logic lab=BT}
C {lab_pin.sym} 640 1820 0 0 {name=l146 sig_type=std_logic lab=BT}
T {buffer feedback} 560 1875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1820 0 0 {name=MBNA
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 0 {name=l147 sig_type=std_logic lab=BNA}
C {lab_pin.sym} 1020 1820 0 1 {name=l148 sig_type=std_logic lab=BNA}
C {lab_pin.sym} 1060 1850 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1820 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {buffer loads} 980 1875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1820 0 0 {name=MBNB
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 1790 0 0 {name=l151 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 1440 1820 0 1 {name=l152 sig_type=std_logic lab=BNA}
C {lab_pin.sym} 1480 1850 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1820 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1880 1820 0 0 {name=CB
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1880 1790 0 0 {name=l155 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 1880 1850 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {buffer compensation, 37 fF} 1820 1875 0 0 0.2 0.2 {}
