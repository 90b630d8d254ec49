* kalagewatch supply ripple on VDDM against the frequency change of a 5 mV shift
.include $ROOT/benches/kw_chan_top.spice

* ripple on the monitor supply; f is taken over exactly one ripple period from the window's open
.param ripple_amp=20m ripple_freq=10meg
.csparam ripple_amp_cs={ripple_amp}
.csparam ripple_freq_cs={ripple_freq}

.control
set num_threads=1
.include $ROOT/benches/kw_save.ctl
.include $ROOT/benches/kw_drawn.ctl

* stop 120 ns into the window: one 100 ns ripple period and the VCO edge after it down to 50 MHz
let t_span = t_win_cs + 120e-9
set t_stop = "$&t_span"

* run with a quiet supply and no shift; the cells' flip marks the capture
set tag = quiet
.include $ROOT/benches/kw_ripple_run.ctl
meas tran vrs_top max v(vrs) from=$&t_twr_cs to=$&t_twr_end_cs
let vrs_half = 0.5 * vrs_top
meas tran t_cap when v(vrs)=vrs_half fall=1 from=$&t_twr_cs
let t_cap_ns = 1e9 * t_cap
echo "t_cap_ns = $&t_cap_ns"
let vdd_now = v(vddm)[0]
echo "vddm_v = $&vdd_now"
let phase_ref = -360 * ripple_freq_cs * t_cap
set phase_ref = "$&phase_ref"
destroy all

* run each phase referred to the capture with the ripple
foreach phase 0 90 180 270
  let phase_now = $phase_ref + $phase
  alter @vripple[sin] = [ 0 $&ripple_amp_cs $&ripple_freq_cs 0 0 $&phase_now ]
  set tag = ripple{$phase}
  .include $ROOT/benches/kw_ripple_run.ctl
  destroy all
end

* run the source at zero amplitude with a phase set, so whatever it moves f by is the bench's
* own floor. At zero amplitude the phase moves only the steps: the four phases gave at most two
* waveforms at each corner, one of them often the quiet run's, so one phase serves.
let phase_now = $phase_ref + 90
alter @vripple[sin] = [ 0 0 $&ripple_freq_cs 0 0 $&phase_now ]
set tag = zero90
.include $ROOT/benches/kw_ripple_run.ctl
destroy all

* run a quiet supply with a 20 mV shift
* The frequency change of 5 mV is taken as a quarter of it, because the held value scatters by
* about 1 mV from one shift to the next (chan at fs: 10 mV steps of HOLD from 1.0 to 4.0 mV), so
* a single 5 mV run can read no change at all.
alter @vripple[sin] = [ 0 0 $&ripple_freq_cs 0 0 0 ]
set shift = 20
echo "ripple_shift_mv = $shift"
.include $ROOT/benches/kw_age.ctl
set tag = shifted
.include $ROOT/benches/kw_ripple_run.ctl
echo "t_win_s = $&t_win_cs"
.endc
.end
