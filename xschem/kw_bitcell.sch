v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T bit cell} -560 -260 0 0 0.5 0.5 {}
C {iopin.sym} -500 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} -500 -120 0 0 {name=p2 lab=BLB}
C {ipin.sym} -500 -80 0 0 {name=p3 lab=WL}
C {iopin.sym} -500 -40 0 0 {name=p4 lab=VDDC}
C {iopin.sym} -500 0 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=PUL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -20 -120 0 0 {name=l2 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=VDDC}
T {minimum device, ~20 uA at the write trip at tt} 90 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -120 0 0 {name=PUR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 -150 0 1 {name=l5 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 400 -120 0 0 {name=l6 sig_type=std_logic lab=Q}
C {lab_pin.sym} 440 -90 0 1 {name=l7 sig_type=std_logic lab=QB}
C {lab_pin.sym} 440 -120 0 1 {name=l8 sig_type=std_logic lab=VDDC}
T {same as PUL} 510 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=PGL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l9 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 120 0 0 {name=l10 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 150 0 1 {name=l11 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 120 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W/L twice the pull-up (ratio ~0.5)} 90 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 120 0 0 {name=PGR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 90 0 1 {name=l13 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 400 120 0 0 {name=l14 sig_type=std_logic lab=WL}
C {lab_pin.sym} 440 150 0 1 {name=l15 sig_type=std_logic lab=QB}
C {lab_pin.sym} 440 120 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {same as PGL} 510 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=PDL
l=0.13u
w=0.36u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 1 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 360 0 0 {name=l18 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 390 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {cell ratio ~1.2 against PGL} 90 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 360 0 0 {name=PDR
l=0.13u
w=0.36u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 330 0 1 {name=l21 sig_type=std_logic lab=QB}
C {lab_pin.sym} 400 360 0 0 {name=l22 sig_type=std_logic lab=Q}
C {lab_pin.sym} 440 390 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 360 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {same as PDL} 510 310 0 0 0.2 0.2 {}
