* kalagewatch channel against pull-up shift
.include $ROOT/benches/kw_chan_top.spice

.control
set num_threads=1
save v(vco_out) v(vddm) v(vrs) v(xtop.xmon.viv) v(xtop.xmon.hold) v(xtop.xmon.vz) v(xtop.xrow.xc2.q)

.include $ROOT/benches/kw_drawn.ctl

* stop 12 periods into the window; the first shift guesses 60 MHz
let t_first_stop = t_win_cs + 200e-9
set t_stop = "$&t_first_stop"

foreach shift 0 10 20 30 40 50 60 70 80 90 100
  set tag = s$shift
  .include $ROOT/benches/kw_age.ctl
  .include $ROOT/benches/kw_measure.ctl
  destroy all
end
.endc
.end
