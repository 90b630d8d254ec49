* kalagewatch channel against pull-up shift
.include $ROOT/benches/kw_chan_top.spice

.control
set num_threads=1
.include $ROOT/benches/kw_save.ctl

.include $ROOT/benches/kw_drawn.ctl

.include $ROOT/benches/kw_first_stop.ctl

foreach shift 0 10 20 30 40 50 60 70 80 90 100
  set tag = s$shift
  .include $ROOT/benches/kw_age.ctl
  .include $ROOT/benches/kw_measure.ctl
  destroy all
end
.endc
.end
