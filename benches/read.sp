* kalagewatch reading of a 50 mV shift
.include $ROOT/spice/kw_row16.spice
.include $ROOT/spice/kw_monitor.spice
.include $ROOT/spice/kw_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/kw_stim.spice
.include $ROOT/cal/s27.inc

xtop en test pd_rst run wli pre_n we sae d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vco_out vdda vddm 0 kw_top

* temperature and calibration constant as nodes the control script can read
btemp temp_now 0 v=temper
vs27 s27 0 {s27_pct_per_mv}
rs27 s27 0 1meg

.control
set num_threads=1
save v(vco_out) v(vddm) v(temp_now) v(s27)

* gear integration; the trapezoidal rule stalled in the word-line ramp at some corners
option method=gear

* long enough for 30 periods at 15 MHz
set t_stop = 2.5e-6

* drawn values of the stressed pull-ups
let drawn = vector(16)
foreach c 1 3 4 6 9 11 12 14
  let drawn[$c] = @n.xtop.xrow.xc{$c}.xpul.nsg13_lv_pmos[delvto]
end
foreach c 0 2 5 7 8 10 13 15
  let drawn[$c] = @n.xtop.xrow.xc{$c}.xpur.nsg13_lv_pmos[delvto]
end

* the 5 mV point is read at 27 C only
op
let at27 = abs(v(temp_now) - 27) lt 0.5
let s27 = v(s27)
echo "s27_pct_per_mv = $&s27"
if at27
  set shifts = ( 0 50 5 )
else
  set shifts = ( 0 50 )
end
destroy all

foreach shift $shifts
  * age every stressed pull-up
  foreach c 1 3 4 6 9 11 12 14
    let aged = drawn[$c] + $shift / 1000
    alter @n.xtop.xrow.xc{$c}.xpul.nsg13_lv_pmos[delvto] = aged
  end
  foreach c 0 2 5 7 8 10 13 15
    let aged = drawn[$c] + $shift / 1000
    alter @n.xtop.xrow.xc{$c}.xpur.nsg13_lv_pmos[delvto] = aged
  end

  tran 0.5n $t_stop

  * retry an aborted transient once with the trapezoidal rule
  let t_end = time[length(time) - 1]
  let t_want = $t_stop * 0.999
  if t_end lt t_want
    echo "shift $shift: transient stopped at $&t_end, retrying with trap"
    option method=trap
    tran 0.5n $t_stop
    option method=gear
  end

  * mean frequency over 30 periods after the window opens
  let vh = 0.5 * v(vddm)[0]
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(vco_out)=vh rise=2 from=370n
  meas tran t_last when v(vco_out)=vh rise=32 from=370n
  * size the next run from this frequency with room for a 50 mV drop
  if t_last gt 0
    let f_mhz = 30 / (t_last - t_first) / 1e6
    echo "f_s{$shift}_mhz = $&f_mhz"
    let t_next = 370e-9 + 48 / (f_mhz * 1e6)
    set t_stop = "$&t_next"
  else
    echo "shift $shift: fewer than 32 VCO edges after the window opened"
    set t_stop = 2.5e-6
  end
  destroy all
end
.endc
.end
