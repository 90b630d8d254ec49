* kalagewatch nodes every channel deck saves
save v(vco_out) v(vddm) v(vrs) v(xtop.xmon.viv) v(xtop.xmon.hold) v(xtop.xmon.vz)
save v(xtop.xrow.xc0.q) v(xtop.xrow.xc1.q) v(xtop.xrow.xc2.q) v(xtop.xrow.xc3.q)
save v(xtop.xrow.xc4.q) v(xtop.xrow.xc5.q) v(xtop.xrow.xc6.q) v(xtop.xrow.xc7.q)
save v(xtop.xrow.xc8.q) v(xtop.xrow.xc9.q) v(xtop.xrow.xc10.q) v(xtop.xrow.xc11.q)
save v(xtop.xrow.xc12.q) v(xtop.xrow.xc13.q) v(xtop.xrow.xc14.q) v(xtop.xrow.xc15.q)
