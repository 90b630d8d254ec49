* kalagewatch header drop during a normal write
.include $ROOT/spice/kw_row16.spice
.include $ROOT/spice/kw_monitor.spice
.include $ROOT/spice/kw_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/kw_stim.spice

* Shorten kw_stim's write to a normal one of two clk cycles. This line must follow the
* include, because the last definition of a parameter wins.
.param write_cycles=2
.param t_after=20n

* write times for the control script
.csparam t_twr_cs={t_twr}
.csparam t_twr_end_cs={t_twr_end}
.csparam t_end_cs={t_twr_end + t_after}

xtop en test pd_rst run wli pre_n we sae d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vco_out vdda vddm 0 kw_top

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdda) v(xtop.vddar)
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xtop.xrow.xc{$c}.q)
end

* hold the monitor off and test low, so the word line rises fast
alter @ven[pwl] = [ 0 0 1u 0 ]
alter @vtest[pwl] = [ 0 0 1u 0 ]
alter @vpdrst[pwl] = [ 0 0 1u 0 ]
alter @vrun[pwl] = [ 0 0 1u 0 ]
tran 0.1n $&t_end_cs 0 2n

* peak drop across the header while the row writes
let drop = v(vdda) - v(xtop.vddar)
meas tran drop_peak max drop from=$&t_twr_cs to=$&t_end_cs
meas tran drop_idle find drop at=$&t_twr_cs
let drop_mv = 1000 * drop_peak
let idle_drop_mv = 1000 * drop_idle
echo "idle_drop_mv = $&idle_drop_mv"
echo "drop_mv = $&drop_mv (limit <= 10 mV)"

* count the cells that did not flip from P to their data pin's value
let vh = 0.5 * v(vdda)[0]
let write_errors = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q_start find v(xtop.xrow.xc{$c}.q) at=$&t_twr_cs
  meas tran q_end find v(xtop.xrow.xc{$c}.q) at=$&t_end_cs
  meas tran d_end find v(d{$c}) at=$&t_end_cs
  if ((q_end gt vh) ne (d_end gt vh)) or ((q_start gt vh) eq (d_end gt vh))
    echo "cell $c did not write"
    let write_errors = write_errors + 1
  end
end
echo "write_errors = $&write_errors (limit 0)"
.endc
.end
