v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=EN}
C {iopin.sym} -400 40 0 0 {name=p1 lab=ISNK}
C {iopin.sym} -400 80 0 0 {name=p2 lab=ITAIL_PK}
C {iopin.sym} -400 120 0 0 {name=p3 lab=ILIM}
C {iopin.sym} -400 160 0 0 {name=p4 lab=ITAIL_VCO}
C {iopin.sym} -400 200 0 0 {name=p5 lab=IMIN}
C {iopin.sym} -400 240 0 0 {name=p6 lab=IWLT}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VDDM}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPEN model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDDM}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VDDM}
T {enable inverter, minimum} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MNEN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 360 -30 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 320 0 0 1 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 360 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {enable inverter, minimum} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=2u}
C {lab_pin.sym} 700 30 0 0 {name=l8 sig_type=std_logic lab=NG}
C {lab_pin.sym} 660 0 0 1 {name=l9 sig_type=std_logic lab=PG}
C {lab_pin.sym} 700 -30 0 0 {name=l10 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=VDDB}
T {core mirror, long L for supply rejection} 770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=2u}
C {lab_pin.sym} 1040 30 0 0 {name=l12 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1000 0 0 1 {name=l13 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1040 -30 0 0 {name=l14 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 1040 0 0 0 {name=l15 sig_type=std_logic lab=VDDB}
T {core mirror, long L for supply rejection} 1110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 1380 -30 0 0 {name=l16 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1340 0 0 1 {name=l17 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1380 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {core, unit} 1450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X ng=1 m=4 w=4u l=1u}
C {lab_pin.sym} 1720 -30 0 0 {name=l20 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1680 0 0 1 {name=l21 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1720 30 0 0 {name=l22 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1720 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {core, K = 4} 1790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 260 0 0 {name=RB model=rsil spiceprefix=X b=0 m=1 body=VSS w=0.5u l=1000u}
C {lab_pin.sym} 0 230 0 0 {name=l24 sig_type=std_logic lab=RS}
C {lab_pin.sym} 0 290 0 0 {name=l25 sig_type=std_logic lab=RF}
T {sets 5 uA core current} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 260 0 0 {name=MNF model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 360 230 0 0 {name=l26 sig_type=std_logic lab=RF}
C {lab_pin.sym} 320 260 0 1 {name=l27 sig_type=std_logic lab=EN}
C {lab_pin.sym} 360 290 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 260 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {footer, stacks MN2 off} 430 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 260 0 0 {name=MPSU model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.15u l=20u}
C {lab_pin.sym} 700 290 0 0 {name=l30 sig_type=std_logic lab=SU}
C {lab_pin.sym} 660 260 0 1 {name=l31 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 700 230 0 0 {name=l32 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 700 260 0 0 {name=l33 sig_type=std_logic lab=VDDB}
T {weak pull-up, sub-uA} 770 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 260 0 0 {name=MNSS model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
C {lab_pin.sym} 1040 230 0 0 {name=l34 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1000 260 0 1 {name=l35 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1040 290 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 260 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {senses core on} 1110 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 260 0 0 {name=MNST model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.15u l=4u}
C {lab_pin.sym} 1380 230 0 0 {name=l38 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1340 260 0 1 {name=l39 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1380 290 0 0 {name=l40 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1380 260 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {start-up, kicks the zero state} 1450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=MNSO model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 1720 230 0 0 {name=l42 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1680 260 0 1 {name=l43 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1720 290 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 260 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {off: start-up} 1790 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP3 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=2u}
C {lab_pin.sym} 20 550 0 0 {name=l46 sig_type=std_logic lab=NO}
C {lab_pin.sym} -20 520 0 1 {name=l47 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 490 0 0 {name=l48 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 20 520 0 0 {name=l49 sig_type=std_logic lab=VDDB}
T {copy of core current} 90 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 520 0 0 {name=MN3 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
C {lab_pin.sym} 360 490 0 0 {name=l50 sig_type=std_logic lab=NO}
C {lab_pin.sym} 320 520 0 1 {name=l51 sig_type=std_logic lab=NO}
C {lab_pin.sym} 360 550 0 0 {name=l52 sig_type=std_logic lab=SR}
C {lab_pin.sym} 360 520 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {output reference, long L} 430 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 520 0 0 {name=MNFO model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.13u}
C {lab_pin.sym} 700 490 0 0 {name=l54 sig_type=std_logic lab=SO}
C {lab_pin.sym} 660 520 0 1 {name=l55 sig_type=std_logic lab=EN}
C {lab_pin.sym} 700 550 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 520 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {shared footer: off outputs stack} 770 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 520 0 0 {name=MNFR model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.45u l=0.13u}
C {lab_pin.sym} 1040 490 0 0 {name=l58 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1000 520 0 1 {name=l59 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1040 550 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 520 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {reference footer, same drop as the output footer} 1110 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 520 0 0 {name=MNO0 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=2u}
C {lab_pin.sym} 1380 490 0 0 {name=l62 sig_type=std_logic lab=ISNK}
C {lab_pin.sym} 1340 520 0 1 {name=l63 sig_type=std_logic lab=NO}
C {lab_pin.sym} 1380 550 0 0 {name=l64 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1380 520 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {10 uA} 1450 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 520 0 0 {name=MNO1 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=2u}
C {lab_pin.sym} 1720 490 0 0 {name=l66 sig_type=std_logic lab=ITAIL_PK}
C {lab_pin.sym} 1680 520 0 1 {name=l67 sig_type=std_logic lab=NO}
C {lab_pin.sym} 1720 550 0 0 {name=l68 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1720 520 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {10 uA} 1790 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNO2 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=2u}
C {lab_pin.sym} 20 750 0 0 {name=l70 sig_type=std_logic lab=ILIM}
C {lab_pin.sym} -20 780 0 1 {name=l71 sig_type=std_logic lab=NO}
C {lab_pin.sym} 20 810 0 0 {name=l72 sig_type=std_logic lab=SO}
C {lab_pin.sym} 20 780 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {10 uA} 90 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 780 0 0 {name=MNO3 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=2u}
C {lab_pin.sym} 360 750 0 0 {name=l74 sig_type=std_logic lab=IWLT}
C {lab_pin.sym} 320 780 0 1 {name=l75 sig_type=std_logic lab=NO}
C {lab_pin.sym} 360 810 0 0 {name=l76 sig_type=std_logic lab=SO}
C {lab_pin.sym} 360 780 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {10 uA} 430 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 780 0 0 {name=MNO4 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.8u l=2u}
C {lab_pin.sym} 700 750 0 0 {name=l78 sig_type=std_logic lab=ITAIL_VCO}
C {lab_pin.sym} 660 780 0 1 {name=l79 sig_type=std_logic lab=NO}
C {lab_pin.sym} 700 810 0 0 {name=l80 sig_type=std_logic lab=SO}
C {lab_pin.sym} 700 780 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {4 uA} 770 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 780 0 0 {name=MNOM model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.4u l=2u}
C {lab_pin.sym} 1040 750 0 0 {name=l82 sig_type=std_logic lab=IMIN}
C {lab_pin.sym} 1000 780 0 1 {name=l83 sig_type=std_logic lab=NO}
C {lab_pin.sym} 1040 810 0 0 {name=l84 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1040 780 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {2 uA} 1110 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 780 0 0 {name=MPOP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 1380 810 0 0 {name=l86 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1340 780 0 1 {name=l87 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1380 750 0 0 {name=l88 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 1380 780 0 0 {name=l89 sig_type=std_logic lab=VDDB}
T {off: core pMOS} 1450 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 780 0 0 {name=MNON model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 1720 750 0 0 {name=l90 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1680 780 0 1 {name=l91 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1720 810 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 780 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {off: core nMOS} 1790 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNOO model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 20 1010 0 0 {name=l94 sig_type=std_logic lab=NO}
C {lab_pin.sym} -20 1040 0 1 {name=l95 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 1070 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1040 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {off: outputs} 90 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MHDR model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=4u l=0.5u}
C {lab_pin.sym} 20 -210 0 0 {name=l400 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} -20 -240 0 1 {name=l401 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -270 0 0 {name=l402 sig_type=std_logic lab=VDDM}
C {lab_pin.sym} 20 -240 0 0 {name=l403 sig_type=std_logic lab=VDDM}
T {supply switch, ~5 mV drop at 20 uA, ~1.3 nA off at ff 85 C} 90 -260 0 0 0.2 0.2 {}
