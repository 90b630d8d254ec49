* kalagewatch reading of a 50 mV shift after the die's 27 C calibration
.include $ROOT/benches/kw_chan_top.spice

* calibration step of the array supply at 27 C and 1.20 V
.param vcal=1.20 dv_cal=30m
.csparam vcal_cs={vcal}
.csparam dv_cal_cs={dv_cal}

.control
set num_threads=1
.include $ROOT/benches/kw_save.ctl
save v(temp_now)

.include $ROOT/benches/kw_drawn.ctl
let vdda_run = vdda_cs
echo "vdda_run_v = $&vdda_run"
.include $ROOT/benches/kw_first_stop.ctl

* fresh and aged at the run's supply and temperature
set shift = 0
set tag = r0
.include $ROOT/benches/kw_age.ctl
.include $ROOT/benches/kw_measure.ctl
let temp_run = v(temp_now)[0]
echo "temp_run_c = $&temp_run"
set at27 = 0
set nominal = 0
if abs(temp_run - 27) lt 0.5
  set at27 = 1
  if abs(vdda_run - vcal_cs) lt 1e-3
    set nominal = 1
  end
end
destroy all

set shift = 50
set tag = r50
.include $ROOT/benches/kw_age.ctl
.include $ROOT/benches/kw_measure.ctl
destroy all

* 5 mV only at 27 C
if $at27 eq 1
  set shift = 5
  set tag = r5
  .include $ROOT/benches/kw_age.ctl
  .include $ROOT/benches/kw_measure.ctl
  destroy all
end

* the die's calibration at 27 C and 1.20 V; at those conditions the fresh run serves as its base
set shift = 0
if $nominal eq 1
  echo "cal_base_is_fresh = 1"
else
  echo "cal_base_is_fresh = 0"
  alterparam vdd = $&vcal_cs
  alterparam vdda = $&vcal_cs
  reset
  option temp = 27
  .include $ROOT/benches/kw_age.ctl
  set tag = c0
  .include $ROOT/benches/kw_measure.ctl
  destroy all
end
let v_step = vcal_cs - dv_cal_cs
alter vdda dc = v_step
.include $ROOT/benches/kw_age.ctl
set tag = cv
.include $ROOT/benches/kw_measure.ctl
let dv_mv = 1000 * dv_cal_cs
echo "dv_cal_mv = $&dv_mv"
.endc
.end
