* kalagewatch supply ripple on VDDM against the frequency change of a 5 mV shift
.include $ROOT/benches/kw_chan_top.spice

* ripple on the monitor supply; f is taken over two ripple periods of the window
.param ripple_amp=20m ripple_freq=10meg
.csparam ripple_amp_cs={ripple_amp}
.csparam ripple_freq_cs={ripple_freq}

.control
set num_threads=1
save v(vco_out) v(vddm) v(vrs)

.include $ROOT/benches/kw_drawn.ctl
let t_span = t_win_cs + 250e-9
set t_stop = "$&t_span"

* quiet supply, no shift; the cells' flip marks the capture
tran 1n $t_stop 0 1n
meas tran vrs_top max v(vrs) from=$&t_twr_cs to=$&t_twr_end_cs
let vrs_half = 0.5 * vrs_top
meas tran t_cap when v(vrs)=vrs_half fall=1 from=$&t_twr_cs
echo "t_cap_ns = $&t_cap"
wrdata quiet.txt v(vco_out)
let vdd_now = v(vddm)[0]
echo "vddm_v = $&vdd_now"
let phase_ref = -360 * ripple_freq_cs * t_cap
set phase_ref = "$&phase_ref"
destroy all

* ripple at four phases referred to the capture
foreach phase 0 90 180 270
  let phase_now = $phase_ref + $phase
  alter @vripple[sin] = [ 0 $&ripple_amp_cs $&ripple_freq_cs 0 0 $&phase_now ]
  tran 1n $t_stop 0 1n
  wrdata ripple{$phase}.txt v(vco_out)
  destroy all
end

* quiet supply, 20 mV shift: the frequency change of 5 mV is taken as a quarter of it, because
* the held value scatters by about 1 mV from one shift to the next (chan at fs: 10 mV steps of
* HOLD from 1.0 to 4.0 mV), so a single 5 mV run can read no change at all
alter @vripple[sin] = [ 0 0 $&ripple_freq_cs 0 0 0 ]
set shift = 20
echo "ripple_shift_mv = $shift"
.include $ROOT/benches/kw_age.ctl
tran 1n $t_stop 0 1n
wrdata shifted.txt v(vco_out)
echo "t_win_s = $&t_win_cs"
echo "ripple_runs = 6"
.endc
.end
