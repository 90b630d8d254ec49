v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
B 5 97.5 -2.5 102.5 2.5 {name=BL dir=inout}
L 7 80 0 100 0 {}
T {BL} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=BLB dir=inout}
L 7 80 20 100 20 {}
T {BLB} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=PRE_N dir=in}
L 7 -100 0 -80 0 {}
T {PRE_N} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=WE dir=in}
L 7 -100 20 -80 20 {}
T {WE} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=D dir=in}
L 7 -100 40 -80 40 {}
T {D} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SAE dir=in}
L 7 -100 60 -80 60 {}
T {SAE} -75 54 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=Q dir=out}
L 7 80 40 100 40 {}
T {Q} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VDDA dir=inout}
L 7 80 60 100 60 {}
T {VDDA} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
L 7 80 80 100 80 {}
T {VSS} 75 74 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 105 0 0 0.2 0.2 {}
