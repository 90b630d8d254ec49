* kalagewatch channel against pull-up shift
.include $ROOT/benches/kw_chan_top.spice

.control
set num_threads=1
.include $ROOT/benches/kw_save.ctl

.include $ROOT/benches/kw_drawn.ctl

* the first run stops 70 ns into the window, which holds the fourth rising edge down to 57 MHz
* (the slowest fresh run is chan at slow, -20 C and 1.08 V, at 66.9 MHz: its fourth edge comes at
* most 60 ns into the window); later runs stop 5 periods of the last f into the window
* (kw_measure.ctl)
let t_first_stop = t_win_cs + 70e-9
set t_stop = "$&t_first_stop"

foreach shift 0 10 20 30 40 50 60 70 80 90 100
  set tag = s$shift
  .include $ROOT/benches/kw_age.ctl
  .include $ROOT/benches/kw_measure.ctl
  destroy all
end
.endc
.end
