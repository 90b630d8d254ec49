* kalagewatch calibration factor k at 27 C and 1.20 V, and the supply correction
.include $ROOT/benches/kw_chan_top.spice

* calibration step of the array supply, shift of the factor, supplies of the correction
.param vcal=1.20 dv_cal=30m shift_cal=50
.param v_low=1.08 v_high=1.32 supply_runs=1
.csparam supply_runs_cs={supply_runs}
.csparam vcal_cs={vcal}
.csparam dv_cal_cs={dv_cal}
.csparam v_low_cs={v_low}
.csparam v_high_cs={v_high}

.control
set num_threads=1
.include $ROOT/benches/kw_save.ctl

.include $ROOT/benches/kw_drawn.ctl
.include $ROOT/benches/kw_first_stop.ctl

* the die's 27 C, 1.20 V conditions whatever the corner's own
alterparam vdd = $&vcal_cs
alterparam vdda = $&vcal_cs
reset
option temp = 27

* fresh, 50 mV, and fresh with the array supply stepped down
set shift = 0
set tag = c0
.include $ROOT/benches/kw_age.ctl
.include $ROOT/benches/kw_measure.ctl
destroy all
set shift = 50
set tag = c50
.include $ROOT/benches/kw_age.ctl
.include $ROOT/benches/kw_measure.ctl
destroy all
set shift = 0
let v_step = vcal_cs - dv_cal_cs
alter vdda dc = v_step
set tag = cv
.include $ROOT/benches/kw_age.ctl
.include $ROOT/benches/kw_measure.ctl
destroy all

* sensitivity at the low and the high supply, both supplies moved together
if supply_runs_cs gt 0
  alterparam vdd = $&v_low_cs
  alterparam vdda = $&v_low_cs
  reset
  option temp = 27
  set shift = 0
  set tag = low0
  .include $ROOT/benches/kw_age.ctl
  .include $ROOT/benches/kw_measure.ctl
  destroy all
  set shift = 50
  set tag = low50
  .include $ROOT/benches/kw_age.ctl
  .include $ROOT/benches/kw_measure.ctl
  destroy all
  alterparam vdd = $&v_high_cs
  alterparam vdda = $&v_high_cs
  reset
  option temp = 27
  set shift = 0
  set tag = high0
  .include $ROOT/benches/kw_age.ctl
  .include $ROOT/benches/kw_measure.ctl
  destroy all
  set shift = 50
  set tag = high50
  .include $ROOT/benches/kw_age.ctl
  .include $ROOT/benches/kw_measure.ctl
  destroy all
end
let dv_mv = 1000 * dv_cal_cs
echo "dv_cal_mv = $&dv_mv"
echo "shift_cal_mv = 50"
echo "v_low_v = $&v_low_cs"
echo "v_high_v = $&v_high_cs"
.endc
.end
