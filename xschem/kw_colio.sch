v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column periphery} -560 -260 0 0 0.5 0.5 {}
C {iopin.sym} -500 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} -500 -120 0 0 {name=p2 lab=BLB}
C {ipin.sym} -500 -80 0 0 {name=p3 lab=PRE_N}
C {ipin.sym} -500 -40 0 0 {name=p4 lab=WE}
C {ipin.sym} -500 0 0 0 {name=p5 lab=D}
C {ipin.sym} -500 40 0 0 {name=p6 lab=SAE}
C {opin.sym} -500 80 0 0 {name=p7 lab=Q}
C {iopin.sym} -500 120 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -500 160 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPREL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -120 0 0 {name=l2 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {precharge, bit line back to VDDA within 1 ns} 90 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -120 0 0 {name=MPRER
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 -150 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 -120 0 0 {name=l6 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 440 -90 0 1 {name=l7 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 440 -120 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {same as MPREL} 510 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -120 0 0 {name=MEQ
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -150 0 1 {name=l9 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 820 -120 0 0 {name=l10 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 860 -90 0 1 {name=l11 sig_type=std_logic lab=BL}
C {lab_pin.sym} 860 -120 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {equaliser, smaller than the precharge} 930 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -120 0 0 {name=MDNP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -150 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1240 -120 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 1280 -90 0 1 {name=l15 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1280 -120 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {data inverter, drives two gates} 1350 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MDNN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l17 sig_type=std_logic lab=DN}
C {lab_pin.sym} -20 120 0 0 {name=l18 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 150 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {minimum} 90 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 120 0 0 {name=MWENP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 90 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 120 0 0 {name=l22 sig_type=std_logic lab=WE}
C {lab_pin.sym} 440 150 0 1 {name=l23 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 440 120 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {enable inverter, drives two gates} 510 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=MWENN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 90 0 1 {name=l25 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 820 120 0 0 {name=l26 sig_type=std_logic lab=WE}
C {lab_pin.sym} 860 150 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 120 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {minimum} 930 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 120 0 0 {name=MBLP1
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 90 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1240 120 0 0 {name=l30 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 1280 150 0 1 {name=l31 sig_type=std_logic lab=BLP}
C {lab_pin.sym} 1280 120 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {tristate driver on BL, output D, stack of two} 1350 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MBLP2
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 1 {name=l33 sig_type=std_logic lab=BLP}
C {lab_pin.sym} -20 360 0 0 {name=l34 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 390 0 1 {name=l35 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 360 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {pulls BL to VDDA in ~0.5 ns} 90 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 360 0 0 {name=MBLN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 330 0 1 {name=l37 sig_type=std_logic lab=BL}
C {lab_pin.sym} 400 360 0 0 {name=l38 sig_type=std_logic lab=DN}
C {lab_pin.sym} 440 390 0 1 {name=l39 sig_type=std_logic lab=BLN}
C {lab_pin.sym} 440 360 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {holds BL within ~20 mV of VSS against the fighting pull-up} 510 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 360 0 0 {name=MBLN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 330 0 1 {name=l41 sig_type=std_logic lab=BLN}
C {lab_pin.sym} 820 360 0 0 {name=l42 sig_type=std_logic lab=WE}
C {lab_pin.sym} 860 390 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 360 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {same as MBLN2} 930 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 360 0 0 {name=MBBP1
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 330 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1240 360 0 0 {name=l46 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 1280 390 0 1 {name=l47 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 1280 360 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {tristate driver on BLB, output ~D, as on BL} 1350 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MBBP2
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=BBP}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {as MBLP2} 90 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MBBN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 570 0 1 {name=l53 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 400 600 0 0 {name=l54 sig_type=std_logic lab=D}
C {lab_pin.sym} 440 630 0 1 {name=l55 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 440 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {as MBLN2} 510 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MBBN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 570 0 1 {name=l57 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 820 600 0 0 {name=l58 sig_type=std_logic lab=WE}
C {lab_pin.sym} 860 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {as MBLN1} 930 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MSPL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 570 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1240 600 0 0 {name=l62 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1280 630 0 1 {name=l63 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1280 600 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {latch pull-ups, weak, only restore the high side} 1350 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MSPR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 840 0 0 {name=l66 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 870 0 1 {name=l67 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 20 840 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {same as MSPL} 90 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 840 0 0 {name=MSNL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 810 0 1 {name=l69 sig_type=std_logic lab=BL}
C {lab_pin.sym} 400 840 0 0 {name=l70 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 440 870 0 1 {name=l71 sig_type=std_logic lab=SN}
C {lab_pin.sym} 440 840 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {latch pull-downs, wide for offset and speed} 510 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 840 0 0 {name=MSNR
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 810 0 1 {name=l73 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 820 840 0 0 {name=l74 sig_type=std_logic lab=BL}
C {lab_pin.sym} 860 870 0 1 {name=l75 sig_type=std_logic lab=SN}
C {lab_pin.sym} 860 840 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {same as MSNL} 930 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 840 0 0 {name=MSEN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 810 0 1 {name=l77 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1240 840 0 0 {name=l78 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1280 870 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 840 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {latch foot, fires on SAE, carries both sides} 1350 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MQP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1050 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 1080 0 0 {name=l82 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 20 1110 0 1 {name=l83 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1080 0 1 {name=l84 sig_type=std_logic lab=VDDA}
T {output inverter, Q = stored bit} 90 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1080 0 0 {name=MQN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1050 0 1 {name=l85 sig_type=std_logic lab=Q}
C {lab_pin.sym} 400 1080 0 0 {name=l86 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 440 1110 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1080 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {minimum, light load on BLB} 510 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1080 0 0 {name=CBL
model=cparasitic
C=25f
spiceprefix=X
}
C {lab_pin.sym} 840 1050 0 1 {name=l89 sig_type=std_logic lab=BL}
C {lab_pin.sym} 840 1110 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {bit-line wire, 64 rows of Metal2} 930 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1080 0 0 {name=CBLB
model=cparasitic
C=25f
spiceprefix=X
}
C {lab_pin.sym} 1260 1050 0 1 {name=l91 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1260 1110 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {same as CBL} 1350 1030 0 0 0.2 0.2 {}
