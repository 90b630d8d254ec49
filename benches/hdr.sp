* kalagewatch header drop during a normal write
.include $ROOT/spice/kw_row16.spice
.include $ROOT/spice/kw_monitor.spice
.include $ROOT/spice/kw_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/kw_stim.spice

xtop en test pd_rst run wli pre_n we sae d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vco_out vdda vddm 0 kw_top

.control
set num_threads=1
save v(vdda) v(xtop.vddar) v(xtop.xrow.xc0.q) v(xtop.xrow.xc1.q)

* test and the monitor stay off; the write of the complement uses the fast word line
alter @vtest[pwl] = [ 0 0 1u 0 ]
alter @ven[pwl] = [ 0 0 1u 0 ]
tran 0.1n 340n
let drop = v(vdda) - v(xtop.vddar)
meas tran drop_peak max drop from=235n to=340n
meas tran drop_idle find drop at=235n
let drop_mv = 1000 * drop_peak
let idle_mv = 1000 * drop_idle
echo "drop_mv = $&drop_mv"
echo "idle_drop_mv = $&idle_mv"

* cells 0 and 1 must now hold the complement
meas tran q0_end find v(xtop.xrow.xc0.q) at=335n
meas tran q1_end find v(xtop.xrow.xc1.q) at=335n
let vh = 0.5 * v(vdda)[0]
let write_errors = (q0_end lt vh) + (q1_end gt vh)
echo "write_errors = $&write_errors"
.endc
.end
