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
L 4 -80 680 80 680 {}
L 4 -80 -20 -80 680 {}
L 4 80 -20 80 680 {}
B 5 97.5 -2.5 102.5 2.5 {name=BL0 dir=inout}
L 7 80 0 100 0 {}
T {BL0} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=BL1 dir=inout}
L 7 80 20 100 20 {}
T {BL1} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=BL2 dir=inout}
L 7 80 40 100 40 {}
T {BL2} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=BL3 dir=inout}
L 7 80 60 100 60 {}
T {BL3} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=BL4 dir=inout}
L 7 80 80 100 80 {}
T {BL4} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=BL5 dir=inout}
L 7 80 100 100 100 {}
T {BL5} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=BL6 dir=inout}
L 7 80 120 100 120 {}
T {BL6} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=BL7 dir=inout}
L 7 80 140 100 140 {}
T {BL7} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=BL8 dir=inout}
L 7 80 160 100 160 {}
T {BL8} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=BL9 dir=inout}
L 7 80 180 100 180 {}
T {BL9} 75 174 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=BL10 dir=inout}
L 7 80 200 100 200 {}
T {BL10} 75 194 0 1 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=BL11 dir=inout}
L 7 80 220 100 220 {}
T {BL11} 75 214 0 1 0.2 0.2 {}
B 5 97.5 237.5 102.5 242.5 {name=BL12 dir=inout}
L 7 80 240 100 240 {}
T {BL12} 75 234 0 1 0.2 0.2 {}
B 5 97.5 257.5 102.5 262.5 {name=BL13 dir=inout}
L 7 80 260 100 260 {}
T {BL13} 75 254 0 1 0.2 0.2 {}
B 5 97.5 277.5 102.5 282.5 {name=BL14 dir=inout}
L 7 80 280 100 280 {}
T {BL14} 75 274 0 1 0.2 0.2 {}
B 5 97.5 297.5 102.5 302.5 {name=BL15 dir=inout}
L 7 80 300 100 300 {}
T {BL15} 75 294 0 1 0.2 0.2 {}
B 5 97.5 317.5 102.5 322.5 {name=BLB0 dir=inout}
L 7 80 320 100 320 {}
T {BLB0} 75 314 0 1 0.2 0.2 {}
B 5 97.5 337.5 102.5 342.5 {name=BLB1 dir=inout}
L 7 80 340 100 340 {}
T {BLB1} 75 334 0 1 0.2 0.2 {}
B 5 97.5 357.5 102.5 362.5 {name=BLB2 dir=inout}
L 7 80 360 100 360 {}
T {BLB2} 75 354 0 1 0.2 0.2 {}
B 5 97.5 377.5 102.5 382.5 {name=BLB3 dir=inout}
L 7 80 380 100 380 {}
T {BLB3} 75 374 0 1 0.2 0.2 {}
B 5 97.5 397.5 102.5 402.5 {name=BLB4 dir=inout}
L 7 80 400 100 400 {}
T {BLB4} 75 394 0 1 0.2 0.2 {}
B 5 97.5 417.5 102.5 422.5 {name=BLB5 dir=inout}
L 7 80 420 100 420 {}
T {BLB5} 75 414 0 1 0.2 0.2 {}
B 5 97.5 437.5 102.5 442.5 {name=BLB6 dir=inout}
L 7 80 440 100 440 {}
T {BLB6} 75 434 0 1 0.2 0.2 {}
B 5 97.5 457.5 102.5 462.5 {name=BLB7 dir=inout}
L 7 80 460 100 460 {}
T {BLB7} 75 454 0 1 0.2 0.2 {}
B 5 97.5 477.5 102.5 482.5 {name=BLB8 dir=inout}
L 7 80 480 100 480 {}
T {BLB8} 75 474 0 1 0.2 0.2 {}
B 5 97.5 497.5 102.5 502.5 {name=BLB9 dir=inout}
L 7 80 500 100 500 {}
T {BLB9} 75 494 0 1 0.2 0.2 {}
B 5 97.5 517.5 102.5 522.5 {name=BLB10 dir=inout}
L 7 80 520 100 520 {}
T {BLB10} 75 514 0 1 0.2 0.2 {}
B 5 97.5 537.5 102.5 542.5 {name=BLB11 dir=inout}
L 7 80 540 100 540 {}
T {BLB11} 75 534 0 1 0.2 0.2 {}
B 5 97.5 557.5 102.5 562.5 {name=BLB12 dir=inout}
L 7 80 560 100 560 {}
T {BLB12} 75 554 0 1 0.2 0.2 {}
B 5 97.5 577.5 102.5 582.5 {name=BLB13 dir=inout}
L 7 80 580 100 580 {}
T {BLB13} 75 574 0 1 0.2 0.2 {}
B 5 97.5 597.5 102.5 602.5 {name=BLB14 dir=inout}
L 7 80 600 100 600 {}
T {BLB14} 75 594 0 1 0.2 0.2 {}
B 5 97.5 617.5 102.5 622.5 {name=BLB15 dir=inout}
L 7 80 620 100 620 {}
T {BLB15} 75 614 0 1 0.2 0.2 {}
B 5 97.5 637.5 102.5 642.5 {name=VDDAR dir=inout}
L 7 80 640 100 640 {}
T {VDDAR} 75 634 0 1 0.2 0.2 {}
B 5 97.5 657.5 102.5 662.5 {name=VSS dir=inout}
L 7 80 660 100 660 {}
T {VSS} 75 654 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 685 0 0 0.2 0.2 {}
