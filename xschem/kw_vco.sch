v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=HOLD}
C {ipin.sym} -400 40 0 0 {name=p1 lab=VZ}
C {iopin.sym} -400 80 0 0 {name=p2 lab=ITAIL}
C {iopin.sym} -400 120 0 0 {name=p3 lab=IMIN}
C {ipin.sym} -400 160 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 180 0 0 {name=p8 lab=RUN}
C {opin.sym} -400 200 0 0 {name=p5 lab=VCO_OUT}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VDDM}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MPT0 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=2u}
C {lab_pin.sym} 700 30 0 0 {name=l8 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 660 0 0 1 {name=l9 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 700 -30 0 0 {name=l10 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=VDDV}
T {ITAIL diode, 4 uA, 1/5 of each tail} 770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MPTH model=sg13_lv_pmos spiceprefix=X ng=1 m=5 w=0.5u l=2u}
C {lab_pin.sym} 1040 30 0 0 {name=l12 sig_type=std_logic lab=XH}
C {lab_pin.sym} 1000 0 0 1 {name=l13 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 1040 -30 0 0 {name=l14 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1040 0 0 0 {name=l15 sig_type=std_logic lab=VDDV}
T {tail 5x ITAIL, 20 uA: keeps 2 uA in the follower at 200 mV when ITAIL is low at ss} 1110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MPTZ model=sg13_lv_pmos spiceprefix=X ng=1 m=5 w=0.5u l=2u}
C {lab_pin.sym} 1380 30 0 0 {name=l16 sig_type=std_logic lab=XZ}
C {lab_pin.sym} 1340 0 0 1 {name=l17 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 1380 -30 0 0 {name=l18 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1380 0 0 0 {name=l19 sig_type=std_logic lab=VDDV}
T {tail 5x ITAIL, 20 uA: keeps 2 uA in the follower at 200 mV when ITAIL is low at ss} 1450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPB model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=4u}
C {lab_pin.sym} 1720 30 0 0 {name=l20 sig_type=std_logic lab=NBB}
C {lab_pin.sym} 1680 0 0 1 {name=l21 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 1720 -30 0 0 {name=l22 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1720 0 0 0 {name=l23 sig_type=std_logic lab=VDDV}
T {follower bias, 2 uA} 1790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNB model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
C {lab_pin.sym} 20 230 0 0 {name=l24 sig_type=std_logic lab=NBB}
C {lab_pin.sym} -20 260 0 1 {name=l25 sig_type=std_logic lab=NBB}
C {lab_pin.sym} 20 290 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {follower bias diode} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 260 0 0 {name=MNBH model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
C {lab_pin.sym} 360 230 0 0 {name=l28 sig_type=std_logic lab=YH}
C {lab_pin.sym} 320 260 0 1 {name=l29 sig_type=std_logic lab=NBB}
C {lab_pin.sym} 360 290 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 260 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {follower sink, HOLD side} 430 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 260 0 0 {name=MNBZ model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
C {lab_pin.sym} 700 230 0 0 {name=l32 sig_type=std_logic lab=YZ}
C {lab_pin.sym} 660 260 0 1 {name=l33 sig_type=std_logic lab=NBB}
C {lab_pin.sym} 700 290 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 260 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {follower sink, VZ side} 770 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 260 0 0 {name=MPIH model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=4u l=0.5u}
C {lab_pin.sym} 1040 290 0 0 {name=l36 sig_type=std_logic lab=YH}
C {lab_pin.sym} 1000 260 0 1 {name=l37 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1040 230 0 0 {name=l38 sig_type=std_logic lab=XH}
C {lab_pin.sym} 1040 260 0 0 {name=l39 sig_type=std_logic lab=XH}
T {input, own well tied to source, wide for low Vsg} 1110 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 260 0 0 {name=MPIZ model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=4u l=0.5u}
C {lab_pin.sym} 1380 290 0 0 {name=l40 sig_type=std_logic lab=YZ}
C {lab_pin.sym} 1340 260 0 1 {name=l41 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 1380 230 0 0 {name=l42 sig_type=std_logic lab=XZ}
C {lab_pin.sym} 1380 260 0 0 {name=l43 sig_type=std_logic lab=XZ}
T {input, own well tied to source, wide for low Vsg} 1450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=MNFH model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=16u l=2u}
C {lab_pin.sym} 1720 230 0 0 {name=l44 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1680 260 0 1 {name=l45 sig_type=std_logic lab=YH}
C {lab_pin.sym} 1720 290 0 0 {name=l46 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1720 260 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {follower feedback, long L to match its copy} 1790 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNFZ model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=16u l=2u}
C {lab_pin.sym} 20 490 0 0 {name=l48 sig_type=std_logic lab=DZ}
C {lab_pin.sym} -20 520 0 1 {name=l49 sig_type=std_logic lab=YZ}
C {lab_pin.sym} 20 550 0 0 {name=l50 sig_type=std_logic lab=SF}
C {lab_pin.sym} 20 520 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {follower feedback, long L to match its copy} 90 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 340 520 0 0 {name=RD model=rsil spiceprefix=X b=0 m=1 body=VSS w=0.5u l=1429u}
C {lab_pin.sym} 340 490 0 0 {name=l52 sig_type=std_logic lab=XH}
C {lab_pin.sym} 340 550 0 0 {name=l53 sig_type=std_logic lab=XZ}
T {R_d, 20 kohm sets I_ctrl = 2 (HOLD - VZ) / R_d} 430 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 520 0 0 {name=MPK model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=4u}
C {lab_pin.sym} 700 550 0 0 {name=l54 sig_type=std_logic lab=VK}
C {lab_pin.sym} 660 520 0 1 {name=l55 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 700 490 0 0 {name=l56 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 700 520 0 0 {name=l57 sig_type=std_logic lab=VDDV}
T {cascode bias, 2 uA} 770 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 520 0 0 {name=MNK model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=6u}
C {lab_pin.sym} 1040 490 0 0 {name=l58 sig_type=std_logic lab=VK}
C {lab_pin.sym} 1000 520 0 1 {name=l59 sig_type=std_logic lab=VK}
C {lab_pin.sym} 1040 550 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 520 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {cascode bias diode, narrow for 0.2 V on the bottom devices} 1110 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 520 0 0 {name=MNKH model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=16u l=1u}
C {lab_pin.sym} 1380 490 0 0 {name=l62 sig_type=std_logic lab=XH}
C {lab_pin.sym} 1340 520 0 1 {name=l63 sig_type=std_logic lab=VK}
C {lab_pin.sym} 1380 550 0 0 {name=l64 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1380 520 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {follower cascode} 1450 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 520 0 0 {name=MNKZ model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=16u l=1u}
C {lab_pin.sym} 1720 490 0 0 {name=l66 sig_type=std_logic lab=XZ}
C {lab_pin.sym} 1680 520 0 1 {name=l67 sig_type=std_logic lab=VK}
C {lab_pin.sym} 1720 550 0 0 {name=l68 sig_type=std_logic lab=DZ}
C {lab_pin.sym} 1720 520 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {follower cascode} 1790 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNKCH model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=16u l=1u}
C {lab_pin.sym} 20 750 0 0 {name=l70 sig_type=std_logic lab=PA}
C {lab_pin.sym} -20 780 0 1 {name=l71 sig_type=std_logic lab=VK}
C {lab_pin.sym} 20 810 0 0 {name=l72 sig_type=std_logic lab=EH}
C {lab_pin.sym} 20 780 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {copy cascode} 90 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 780 0 0 {name=MNKCZ model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=16u l=1u}
C {lab_pin.sym} 360 750 0 0 {name=l74 sig_type=std_logic lab=NC}
C {lab_pin.sym} 320 780 0 1 {name=l75 sig_type=std_logic lab=VK}
C {lab_pin.sym} 360 810 0 0 {name=l76 sig_type=std_logic lab=EZ}
C {lab_pin.sym} 360 780 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {copy cascode} 430 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 780 0 0 {name=MNOK model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 700 750 0 0 {name=l78 sig_type=std_logic lab=VK}
C {lab_pin.sym} 660 780 0 1 {name=l79 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 700 810 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 780 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {off: cascodes} 770 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 780 0 0 {name=MNXF model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=8u l=0.13u}
C {lab_pin.sym} 1040 750 0 0 {name=l82 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1000 780 0 1 {name=l83 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1040 810 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 780 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {follower footer, minimum L for low leakage} 1110 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 780 0 0 {name=MNXC model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=8u l=0.13u}
C {lab_pin.sym} 1380 750 0 0 {name=l86 sig_type=std_logic lab=SC}
C {lab_pin.sym} 1340 780 0 1 {name=l87 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1380 810 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 780 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {copy footer, same current as the follower footer} 1450 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 780 0 0 {name=MNCH model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=16u l=2u}
C {lab_pin.sym} 1720 750 0 0 {name=l90 sig_type=std_logic lab=EH}
C {lab_pin.sym} 1680 780 0 1 {name=l91 sig_type=std_logic lab=YH}
C {lab_pin.sym} 1720 810 0 0 {name=l92 sig_type=std_logic lab=SC}
C {lab_pin.sym} 1720 780 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {copy of HOLD side} 1790 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNCZ model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=16u l=2u}
C {lab_pin.sym} 20 1010 0 0 {name=l94 sig_type=std_logic lab=EZ}
C {lab_pin.sym} -20 1040 0 1 {name=l95 sig_type=std_logic lab=YZ}
C {lab_pin.sym} 20 1070 0 0 {name=l96 sig_type=std_logic lab=SC}
C {lab_pin.sym} 20 1040 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {copy of VZ side} 90 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1040 0 0 {name=MPA model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=24u l=2u}
C {lab_pin.sym} 360 1070 0 0 {name=l98 sig_type=std_logic lab=PA}
C {lab_pin.sym} 320 1040 0 1 {name=l99 sig_type=std_logic lab=PA}
C {lab_pin.sym} 360 1010 0 0 {name=l100 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 360 1040 0 0 {name=l101 sig_type=std_logic lab=VDDV}
T {HOLD side diode, wide so that its copy stays saturated at ff} 430 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1040 0 0 {name=MPAB model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=24u l=2u}
C {lab_pin.sym} 700 1070 0 0 {name=l102 sig_type=std_logic lab=NC}
C {lab_pin.sym} 660 1040 0 1 {name=l103 sig_type=std_logic lab=PA}
C {lab_pin.sym} 700 1010 0 0 {name=l104 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 700 1040 0 0 {name=l105 sig_type=std_logic lab=VDDV}
T {subtracts HOLD side} 770 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1040 0 0 {name=MPC model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=8u l=1u}
C {lab_pin.sym} 1040 1070 0 0 {name=l106 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1000 1040 0 1 {name=l107 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1040 1010 0 0 {name=l108 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1040 1040 0 0 {name=l109 sig_type=std_logic lab=VDDV}
T {I_ctrl + I_min diode, sets pMOS starvers} 1110 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1040 0 0 {name=MPM model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=2u}
C {lab_pin.sym} 1380 1070 0 0 {name=l110 sig_type=std_logic lab=IMIN}
C {lab_pin.sym} 1340 1040 0 1 {name=l111 sig_type=std_logic lab=IMIN}
C {lab_pin.sym} 1380 1010 0 0 {name=l112 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1380 1040 0 0 {name=l113 sig_type=std_logic lab=VDDV}
T {IMIN diode, 2 uA} 1450 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1040 0 0 {name=MPMC model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=4u}
C {lab_pin.sym} 1720 1070 0 0 {name=l114 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1680 1040 0 1 {name=l115 sig_type=std_logic lab=IMIN}
C {lab_pin.sym} 1720 1010 0 0 {name=l116 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1720 1040 0 0 {name=l117 sig_type=std_logic lab=VDDV}
T {I_min = IMIN/6, 0.3 uA} 1790 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPOM model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 20 1330 0 0 {name=l118 sig_type=std_logic lab=IMIN}
C {lab_pin.sym} -20 1300 0 1 {name=l119 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1270 0 0 {name=l120 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 20 1300 0 0 {name=l121 sig_type=std_logic lab=VDDV}
T {off: I_min} 90 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1300 0 0 {name=MPD model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 360 1330 0 0 {name=l122 sig_type=std_logic lab=NBR}
C {lab_pin.sym} 320 1300 0 1 {name=l123 sig_type=std_logic lab=NC}
C {lab_pin.sym} 360 1270 0 0 {name=l124 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 360 1300 0 0 {name=l125 sig_type=std_logic lab=VDDV}
T {half copy for nMOS starvers, saves 10 uA} 430 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1300 0 0 {name=MND model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 700 1270 0 0 {name=l126 sig_type=std_logic lab=NBR}
C {lab_pin.sym} 660 1300 0 1 {name=l127 sig_type=std_logic lab=NBR}
C {lab_pin.sym} 700 1330 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 1300 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {half diode, starvers at full current} 770 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1300 0 0 {name=MPS1 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=8u l=1u}
C {lab_pin.sym} 1040 1330 0 0 {name=l130 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1000 1300 0 1 {name=l131 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1040 1270 0 0 {name=l132 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1040 1300 0 0 {name=l133 sig_type=std_logic lab=VDDV}
T {starver} 1110 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1300 0 0 {name=MPI1 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 1380 1330 0 0 {name=l134 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1340 1300 0 1 {name=l135 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1380 1270 0 0 {name=l136 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1380 1300 0 0 {name=l137 sig_type=std_logic lab=VDDV}
T {switch, strong against starver} 1450 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1300 0 0 {name=MNI1 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1720 1270 0 0 {name=l138 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1680 1300 0 1 {name=l139 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1720 1330 0 0 {name=l140 sig_type=std_logic lab=B1R}
C {lab_pin.sym} 1720 1300 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {switch, strong against starver} 1790 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MNS1 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=8u l=1u}
C {lab_pin.sym} 20 1530 0 0 {name=l142 sig_type=std_logic lab=B1}
C {lab_pin.sym} -20 1560 0 1 {name=l143 sig_type=std_logic lab=NBR}
C {lab_pin.sym} 20 1590 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {starver} 90 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 1560 0 0 {name=CR1 model=cap_cmim spiceprefix=X m=1 w=3u l=3u}
C {lab_pin.sym} 340 1530 0 0 {name=l146 sig_type=std_logic lab=N1}
C {lab_pin.sym} 340 1590 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {MIM load sets f per uA} 430 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1560 0 0 {name=MPS2 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=8u l=1u}
C {lab_pin.sym} 700 1590 0 0 {name=l148 sig_type=std_logic lab=A2}
C {lab_pin.sym} 660 1560 0 1 {name=l149 sig_type=std_logic lab=NC}
C {lab_pin.sym} 700 1530 0 0 {name=l150 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 700 1560 0 0 {name=l151 sig_type=std_logic lab=VDDV}
T {starver} 770 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1560 0 0 {name=MPI2 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 1040 1590 0 0 {name=l152 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1000 1560 0 1 {name=l153 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1040 1530 0 0 {name=l154 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1040 1560 0 0 {name=l155 sig_type=std_logic lab=VDDV}
T {switch, strong against starver} 1110 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1560 0 0 {name=MNI2 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1380 1530 0 0 {name=l156 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1340 1560 0 1 {name=l157 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1380 1590 0 0 {name=l158 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1380 1560 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {switch, strong against starver} 1450 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1560 0 0 {name=MNS2 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=8u l=1u}
C {lab_pin.sym} 1720 1530 0 0 {name=l160 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1680 1560 0 1 {name=l161 sig_type=std_logic lab=NBR}
C {lab_pin.sym} 1720 1590 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1560 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {starver} 1790 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=CR2 model=cap_cmim spiceprefix=X m=1 w=3u l=3u}
C {lab_pin.sym} 0 1790 0 0 {name=l164 sig_type=std_logic lab=N2}
C {lab_pin.sym} 0 1850 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {MIM load sets f per uA} 90 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1820 0 0 {name=MPS3 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=8u l=1u}
C {lab_pin.sym} 360 1850 0 0 {name=l166 sig_type=std_logic lab=A3}
C {lab_pin.sym} 320 1820 0 1 {name=l167 sig_type=std_logic lab=NC}
C {lab_pin.sym} 360 1790 0 0 {name=l168 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 360 1820 0 0 {name=l169 sig_type=std_logic lab=VDDV}
T {starver} 430 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1820 0 0 {name=MPI3 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 700 1850 0 0 {name=l170 sig_type=std_logic lab=N3}
C {lab_pin.sym} 660 1820 0 1 {name=l171 sig_type=std_logic lab=N2}
C {lab_pin.sym} 700 1790 0 0 {name=l172 sig_type=std_logic lab=A3}
C {lab_pin.sym} 700 1820 0 0 {name=l173 sig_type=std_logic lab=VDDV}
T {switch, strong against starver} 770 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1820 0 0 {name=MNI3 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1040 1790 0 0 {name=l174 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1000 1820 0 1 {name=l175 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1040 1850 0 0 {name=l176 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1040 1820 0 0 {name=l177 sig_type=std_logic lab=VSS}
T {switch, strong against starver} 1110 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1820 0 0 {name=MNS3 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=8u l=1u}
C {lab_pin.sym} 1380 1790 0 0 {name=l178 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1340 1820 0 1 {name=l179 sig_type=std_logic lab=NBR}
C {lab_pin.sym} 1380 1850 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1820 0 0 {name=l181 sig_type=std_logic lab=VSS}
T {starver} 1450 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1820 0 0 {name=CR3 model=cap_cmim spiceprefix=X m=1 w=3u l=3u}
C {lab_pin.sym} 1700 1790 0 0 {name=l182 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1700 1850 0 0 {name=l183 sig_type=std_logic lab=VSS}
T {MIM load sets f per uA} 1790 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPS4 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=8u l=1u}
C {lab_pin.sym} 20 2110 0 0 {name=l184 sig_type=std_logic lab=A4}
C {lab_pin.sym} -20 2080 0 1 {name=l185 sig_type=std_logic lab=NC}
C {lab_pin.sym} 20 2050 0 0 {name=l186 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 20 2080 0 0 {name=l187 sig_type=std_logic lab=VDDV}
T {starver} 90 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2080 0 0 {name=MPI4 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 360 2110 0 0 {name=l188 sig_type=std_logic lab=N4}
C {lab_pin.sym} 320 2080 0 1 {name=l189 sig_type=std_logic lab=N3}
C {lab_pin.sym} 360 2050 0 0 {name=l190 sig_type=std_logic lab=A4}
C {lab_pin.sym} 360 2080 0 0 {name=l191 sig_type=std_logic lab=VDDV}
T {switch, strong against starver} 430 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2080 0 0 {name=MNI4 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 700 2050 0 0 {name=l192 sig_type=std_logic lab=N4}
C {lab_pin.sym} 660 2080 0 1 {name=l193 sig_type=std_logic lab=N3}
C {lab_pin.sym} 700 2110 0 0 {name=l194 sig_type=std_logic lab=B4}
C {lab_pin.sym} 700 2080 0 0 {name=l195 sig_type=std_logic lab=VSS}
T {switch, strong against starver} 770 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2080 0 0 {name=MNS4 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=8u l=1u}
C {lab_pin.sym} 1040 2050 0 0 {name=l196 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1000 2080 0 1 {name=l197 sig_type=std_logic lab=NBR}
C {lab_pin.sym} 1040 2110 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 2080 0 0 {name=l199 sig_type=std_logic lab=VSS}
T {starver} 1110 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 2080 0 0 {name=CR4 model=cap_cmim spiceprefix=X m=1 w=3u l=3u}
C {lab_pin.sym} 1360 2050 0 0 {name=l200 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1360 2110 0 0 {name=l201 sig_type=std_logic lab=VSS}
T {MIM load sets f per uA} 1450 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2080 0 0 {name=MPS5 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=8u l=1u}
C {lab_pin.sym} 1720 2110 0 0 {name=l202 sig_type=std_logic lab=A5}
C {lab_pin.sym} 1680 2080 0 1 {name=l203 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1720 2050 0 0 {name=l204 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1720 2080 0 0 {name=l205 sig_type=std_logic lab=VDDV}
T {starver} 1790 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MPI5 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 20 2370 0 0 {name=l206 sig_type=std_logic lab=N5}
C {lab_pin.sym} -20 2340 0 1 {name=l207 sig_type=std_logic lab=N4}
C {lab_pin.sym} 20 2310 0 0 {name=l208 sig_type=std_logic lab=A5}
C {lab_pin.sym} 20 2340 0 0 {name=l209 sig_type=std_logic lab=VDDV}
T {switch, strong against starver} 90 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2340 0 0 {name=MNI5 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 360 2310 0 0 {name=l210 sig_type=std_logic lab=N5}
C {lab_pin.sym} 320 2340 0 1 {name=l211 sig_type=std_logic lab=N4}
C {lab_pin.sym} 360 2370 0 0 {name=l212 sig_type=std_logic lab=B5}
C {lab_pin.sym} 360 2340 0 0 {name=l213 sig_type=std_logic lab=VSS}
T {switch, strong against starver} 430 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2340 0 0 {name=MNS5 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=8u l=1u}
C {lab_pin.sym} 700 2310 0 0 {name=l214 sig_type=std_logic lab=B5}
C {lab_pin.sym} 660 2340 0 1 {name=l215 sig_type=std_logic lab=NBR}
C {lab_pin.sym} 700 2370 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 2340 0 0 {name=l217 sig_type=std_logic lab=VSS}
T {starver} 770 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 2340 0 0 {name=CR5 model=cap_cmim spiceprefix=X m=1 w=3u l=3u}
C {lab_pin.sym} 1020 2310 0 0 {name=l218 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1020 2370 0 0 {name=l219 sig_type=std_logic lab=VSS}
T {MIM load sets f per uA} 1110 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2340 0 0 {name=MPOT model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 1380 2370 0 0 {name=l220 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 1340 2340 0 1 {name=l221 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1380 2310 0 0 {name=l222 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1380 2340 0 0 {name=l223 sig_type=std_logic lab=VDDV}
T {off: tails} 1450 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2340 0 0 {name=MNOB model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 1720 2310 0 0 {name=l224 sig_type=std_logic lab=NBB}
C {lab_pin.sym} 1680 2340 0 1 {name=l225 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1720 2370 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 2340 0 0 {name=l227 sig_type=std_logic lab=VSS}
T {off: follower sinks} 1790 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNOH model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 20 2570 0 0 {name=l228 sig_type=std_logic lab=YH}
C {lab_pin.sym} -20 2600 0 1 {name=l229 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 2630 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l231 sig_type=std_logic lab=VSS}
T {off} 90 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2600 0 0 {name=MNOZ model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 360 2570 0 0 {name=l232 sig_type=std_logic lab=YZ}
C {lab_pin.sym} 320 2600 0 1 {name=l233 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 360 2630 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 2600 0 0 {name=l235 sig_type=std_logic lab=VSS}
T {off} 430 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2600 0 0 {name=MPOA model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 700 2630 0 0 {name=l236 sig_type=std_logic lab=PA}
C {lab_pin.sym} 660 2600 0 1 {name=l237 sig_type=std_logic lab=EN}
C {lab_pin.sym} 700 2570 0 0 {name=l238 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 700 2600 0 0 {name=l239 sig_type=std_logic lab=VDDV}
T {off} 770 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2600 0 0 {name=MPOC model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 1040 2630 0 0 {name=l240 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1000 2600 0 1 {name=l241 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1040 2570 0 0 {name=l242 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1040 2600 0 0 {name=l243 sig_type=std_logic lab=VDDV}
T {off: pMOS starvers} 1110 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2600 0 0 {name=MNOD model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 1380 2570 0 0 {name=l244 sig_type=std_logic lab=NBR}
C {lab_pin.sym} 1340 2600 0 1 {name=l245 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1380 2630 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 2600 0 0 {name=l247 sig_type=std_logic lab=VSS}
T {off: nMOS starvers} 1450 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2600 0 0 {name=MPO1 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 1720 2630 0 0 {name=l248 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1680 2600 0 1 {name=l249 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1720 2570 0 0 {name=l250 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1720 2600 0 0 {name=l251 sig_type=std_logic lab=VDDV}
T {off: ring held, N5 low} 1790 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MNO2 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 20 2830 0 0 {name=l252 sig_type=std_logic lab=N2}
C {lab_pin.sym} -20 2860 0 1 {name=l253 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 2890 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2860 0 0 {name=l255 sig_type=std_logic lab=VSS}
T {off: ring held} 90 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2860 0 0 {name=MPO3 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 360 2890 0 0 {name=l256 sig_type=std_logic lab=N3}
C {lab_pin.sym} 320 2860 0 1 {name=l257 sig_type=std_logic lab=EN}
C {lab_pin.sym} 360 2830 0 0 {name=l258 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 360 2860 0 0 {name=l259 sig_type=std_logic lab=VDDV}
T {off: ring held} 430 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2860 0 0 {name=MNO4 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 700 2830 0 0 {name=l260 sig_type=std_logic lab=N4}
C {lab_pin.sym} 660 2860 0 1 {name=l261 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 700 2890 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 2860 0 0 {name=l263 sig_type=std_logic lab=VSS}
T {off: ring held} 770 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2860 0 0 {name=MNO5 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 1040 2830 0 0 {name=l264 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1000 2860 0 1 {name=l265 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1040 2890 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 2860 0 0 {name=l267 sig_type=std_logic lab=VSS}
T {off: ring held} 1110 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2860 0 0 {name=MPB1 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1380 2890 0 0 {name=l268 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1340 2860 0 1 {name=l269 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1380 2830 0 0 {name=l270 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1380 2860 0 0 {name=l271 sig_type=std_logic lab=VDDV}
T {buffer, small load on ring} 1450 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2860 0 0 {name=MNB1 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 1720 2830 0 0 {name=l272 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1680 2860 0 1 {name=l273 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1720 2890 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 2860 0 0 {name=l275 sig_type=std_logic lab=VSS}
T {buffer, small load on ring} 1790 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=MPB2 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 20 3150 0 0 {name=l276 sig_type=std_logic lab=VCO_OUT}
C {lab_pin.sym} -20 3120 0 1 {name=l277 sig_type=std_logic lab=O1}
C {lab_pin.sym} 20 3090 0 0 {name=l278 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 20 3120 0 0 {name=l279 sig_type=std_logic lab=VDDV}
T {drives 20 fF} 90 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 3120 0 0 {name=MNB2 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 360 3090 0 0 {name=l280 sig_type=std_logic lab=VCO_OUT}
C {lab_pin.sym} 320 3120 0 1 {name=l281 sig_type=std_logic lab=O1}
C {lab_pin.sym} 360 3150 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 3120 0 0 {name=l283 sig_type=std_logic lab=VSS}
T {drives 20 fF} 430 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1180 0 0 {name=MPR1 model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 1380 1210 0 0 {name=l400 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1340 1180 0 1 {name=l401 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1380 1150 0 0 {name=l402 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1380 1180 0 0 {name=l403 sig_type=std_logic lab=VDDV}
T {run gate, first stage is a NAND; RUN low parks N1 high} 1450 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1180 0 0 {name=MNR1 model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 1720 1150 0 0 {name=l404 sig_type=std_logic lab=B1R}
C {lab_pin.sym} 1680 1180 0 1 {name=l405 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1720 1210 0 0 {name=l406 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1720 1180 0 0 {name=l407 sig_type=std_logic lab=VSS}
T {run switch in series, twice MNI1 for a small drop} 1790 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MHDR model=sg13_lv_pmos spiceprefix=X ng=4 m=1 w=16u l=0.5u}
C {lab_pin.sym} 20 -210 0 0 {name=l408 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} -20 -240 0 1 {name=l409 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -270 0 0 {name=l410 sig_type=std_logic lab=VDDM}
C {lab_pin.sym} 20 -240 0 0 {name=l411 sig_type=std_logic lab=VDDM}
T {supply switch; L = 0.5u gives the least off current for its on-resistance, ~5 nA off at ff 85 C, ~90 ohm on at ss -20 C} 90 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -240 0 0 {name=MNOO model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.13u}
C {lab_pin.sym} 360 -270 0 0 {name=l412 sig_type=std_logic lab=VCO_OUT}
C {lab_pin.sym} 320 -240 0 1 {name=l413 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 360 -210 0 0 {name=l414 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 -240 0 0 {name=l415 sig_type=std_logic lab=VSS}
T {holds the output low while the switch is off} 430 -260 0 0 0.2 0.2 {}
