* kalagewatch fresh count taken under the other held pattern
.include $ROOT/benches/kw_chan_top.spice

.control
set num_threads=1
.include $ROOT/benches/kw_save.ctl
save v(temp_now)

.include $ROOT/benches/kw_drawn.ctl
.include $ROOT/benches/kw_first_stop.ctl

* read the drawn offsets of the pull-ups that ~P stresses
let other = vector(16)
foreach c 2 3 4 5 9 11 12 14
  let other[$c] = @n.xtop.xrow.xc{$c}.xpur.nsg13_lv_pmos[delvto]
end
foreach c 0 1 6 7 8 10 13 15
  let other[$c] = @n.xtop.xrow.xc{$c}.xpul.nsg13_lv_pmos[delvto]
end

* fresh under P, 20 mV on P's stressed pull-ups for the die's sensitivity, fresh under ~P
set shift_sens = 20
foreach run 0 1 2
  if $run eq 0
    set tag = p0
    set shift = 0
  end
  if $run eq 1
    set tag = p$shift_sens
    set shift = $shift_sens
  end
  if $run eq 2
    alterparam held_inverse = 1
    reset
    set tag = n0
    set shift = 0
  end
  .include $ROOT/benches/kw_age.ctl
  .include $ROOT/benches/kw_measure.ctl

  * count the cells that held the pattern before the test write and its complement after it
  let half = 0.5 * vdda_cs
  let q_held = 1 - held_inverse_cs
  let cells = 0
  foreach c 2 3 4 5 9 11 12 14
    meas tran q{$c}_before find v(xtop.xrow.xc{$c}.q) at=$&t_twr_cs
    meas tran q{$c}_after find v(xtop.xrow.xc{$c}.q) at=$&t_twr_end_cs
    let cells = cells + (((q{$c}_before gt half) eq q_held) and ((q{$c}_after gt half) ne q_held))
  end
  foreach c 0 1 6 7 8 10 13 15
    meas tran q{$c}_before find v(xtop.xrow.xc{$c}.q) at=$&t_twr_cs
    meas tran q{$c}_after find v(xtop.xrow.xc{$c}.q) at=$&t_twr_end_cs
    let cells = cells + (((q{$c}_before gt half) ne q_held) and ((q{$c}_after gt half) eq q_held))
  end
  echo "cells_flipped_{$tag} = $&cells"
  let temp_run = v(temp_now)[0]
  echo "temp_{$tag}_c = $&temp_run"

  * keep the frequency across the plots; a run without one leaves no false shift
  if (t_last gt 0) and (cells eq 16)
    set f_$tag = "$&f_mhz"
  else
    echo "$tag: no frequency of a flipped row"
  end
  destroy all
end

* the reset must keep the die's mismatch on the pull-ups that ~P stresses
let other_now = vector(16)
foreach c 2 3 4 5 9 11 12 14
  let other_now[$c] = @n.xtop.xrow.xc{$c}.xpur.nsg13_lv_pmos[delvto]
end
foreach c 0 1 6 7 8 10 13 15
  let other_now[$c] = @n.xtop.xrow.xc{$c}.xpul.nsg13_lv_pmos[delvto]
end
let moved_mv = 1000 * vecmax(abs(other_now - other))
echo "mismatch_moved_mv = $&moved_mv"

* S in %/mV from P's aged run, and the shift read with ~P's fresh count against P held
if $?f_p0 and $?f_p20 and $?f_n0
  let s_die = -100 * ($f_p20 - $f_p0) / $f_p0 / $shift_sens
  let pattern_pct = 100 * ($f_p0 - $f_n0) / $f_n0
  let false_shift = -pattern_pct / s_die
  echo "s_die_pct_per_mv = $&s_die"
  echo "pattern_pct = $&pattern_pct"
  echo "false_shift_mv = $&false_shift"
else
  echo "no false shift: a run gave no frequency of a flipped row"
end
.endc
.end
