* kalagewatch channel for the measurement decks
.include $ROOT/spice/kw_row16.spice
.include $ROOT/spice/kw_monitor.spice
.include $ROOT/spice/kw_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/kw_stim.spice

xtop en test pd_rst run wli pre_n we sae d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vco_out vdda vddm 0 kw_top

* V(RS), the sensed voltage, and the temperature as nodes
bvrs vrs 0 v=v(vdda)-v(xtop.xmon.vsns)
btemp temp_now 0 v=temper

.include $ROOT/benches/kw_options.spice
.include $ROOT/benches/kw_stepctl.spice

* defined start: the gated blocks' inner supplies begin discharged, as after a long idle
.ic v(xtop.xmon.xvco.vddv)=0 v(xtop.xmon.xbias.vddb)=0
