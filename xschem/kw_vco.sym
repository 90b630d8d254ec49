v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=HOLD dir=in}
L 4 -80 0 -60 0 {}
T {HOLD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VZ dir=in}
L 4 -80 20 -60 20 {}
T {VZ} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ITAIL dir=inout}
L 4 -80 40 -60 40 {}
T {ITAIL} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=IMIN dir=inout}
L 4 -80 60 -60 60 {}
T {IMIN} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=EN dir=in}
L 4 -80 80 -60 80 {}
T {EN} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=RUN dir=in}
L 4 -80 90 -60 90 {}
T {RUN} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VCO_OUT dir=out}
L 4 -80 100 -60 100 {}
T {VCO_OUT} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VDDM dir=inout}
L 4 -80 120 -60 120 {}
T {VDDM} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VSS dir=inout}
L 4 -80 140 -60 140 {}
T {VSS} -55 134 0 0 0.2 0.2 {}
T {@symname} -50 165 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
