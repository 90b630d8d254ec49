* kalagewatch reading of a row whose cells age unevenly
.include $ROOT/benches/kw_chan_top.spice

* calibration step of the array supply at 27 C and 1.20 V
.param dv_cal=30m
.csparam dv_cal_cs={dv_cal}

.control
set num_threads=1
.include $ROOT/benches/kw_save.ctl
save v(temp_now)

.include $ROOT/benches/kw_drawn.ctl
let vdda_run = vdda_cs
echo "vdda_run_v = $&vdda_run"
.include $ROOT/benches/kw_first_stop.ctl

* Cells are picked by the side of their stressed pull-up, because the word line is one node
* and the 16 cells are alike. P stresses the left pull-up in cells 2 3 4 5 9 11 12 14 and the
* right one in the others; the quarter and the half take as many cells from each side.
foreach case 0 1 2 3 4 5
  let cell_shift = 0 * vector(16)
  if $case eq 0
    set tag = fresh
  end
  if $case eq 1
    set tag = uniform
    let cell_shift = cell_shift + 50
  end
  if $case eq 2
    set tag = one
    let cell_shift[2] = 100
  end
  if $case eq 3
    set tag = quarter
    foreach c 0 4 9 13
      let cell_shift[$c] = 100
    end
  end
  if $case eq 4
    set tag = half
    foreach c 0 2 4 6 8 10 12 14
      let cell_shift[$c] = 100
    end
  end

  * 0 to 100 mV in 16 even steps, in bit-reversed cell order so that neither end nor side
  * of the row holds the large shifts
  if $case eq 5
    set tag = spread
    compose rank values 0 8 4 12 2 10 6 14 1 9 5 13 3 11 7 15
    let cell_shift = 100 * rank / 15
  end

  .include $ROOT/benches/kw_age_cells.ctl
  .include $ROOT/benches/kw_measure.ctl
  if $case eq 0
    let temp_run = v(temp_now)[0]
    echo "temp_run_c = $&temp_run"
  end
  destroy all
end

* the die's calibration step from the fresh row; the fresh case serves as its base
let cell_shift = 0 * vector(16)
let v_step = vdda_run - dv_cal_cs
alter vdda dc = v_step
set tag = cv
.include $ROOT/benches/kw_age_cells.ctl
.include $ROOT/benches/kw_measure.ctl
let dv_mv = 1000 * dv_cal_cs
echo "dv_cal_mv = $&dv_mv"
.endc
.end
