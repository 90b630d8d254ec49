* kalagewatch channel against pull-up shift
.include $ROOT/spice/kw_row16.spice
.include $ROOT/spice/kw_monitor.spice
.include $ROOT/spice/kw_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/kw_stim.spice

xtop en test pd_rst run wli pre_n we sae d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vco_out vdda vddm 0 kw_top

* sequence times for the control script
.csparam t_twr_cs={t_twr}
.csparam t_twr_end_cs={t_twr_end}
.csparam t_win_cs={t_win}

* V(RS), the sensed voltage
bvrs vrs 0 v=v(vdda)-v(xtop.xmon.vsns)

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vco_out) v(vddm) v(vrs) v(xtop.xmon.viv) v(xtop.xmon.hold) v(xtop.xmon.vz)

* drawn values of the stressed pull-ups of P = 0x5A3C
let drawn = vector(16)
foreach c 2 3 4 5 9 11 12 14
  let drawn[$c] = @n.xtop.xrow.xc{$c}.xpul.nsg13_lv_pmos[delvto]
end
foreach c 0 1 6 7 8 10 13 15
  let drawn[$c] = @n.xtop.xrow.xc{$c}.xpur.nsg13_lv_pmos[delvto]
end

* stop 12 periods into the window; the first shift guesses 60 MHz
let t_first_stop = t_win_cs + 200e-9
set t_stop = "$&t_first_stop"

foreach shift 0 10 20 30 40 50 60 70 80 90 100
  * age every stressed pull-up
  foreach c 2 3 4 5 9 11 12 14
    let aged = drawn[$c] + $shift / 1000
    alter @n.xtop.xrow.xc{$c}.xpul.nsg13_lv_pmos[delvto] = aged
  end
  foreach c 0 1 6 7 8 10 13 15
    let aged = drawn[$c] + $shift / 1000
    alter @n.xtop.xrow.xc{$c}.xpur.nsg13_lv_pmos[delvto] = aged
  end

  * long steps through the quiet capture; the VCO's edges set the step in the window
  tran 1n $t_stop 0 10n
  let vh = 0.5 * v(vddm)[0]
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(vco_out)=vh rise=2 from=$&t_win_cs
  meas tran t_last when v(vco_out)=vh rise=12 from=$&t_win_cs

  * rerun a shift that ended short of edges, twice as long
  if t_last lt 0
    echo "shift $shift: fewer than 12 VCO edges in the window, rerunning twice as long"
    let t_long = t_win_cs + 400e-9
    set t_stop = "$&t_long"
    tran 1n $t_stop 0 10n
    let vh = 0.5 * v(vddm)[0]
    let t_first = -1
    let t_last = -1
    meas tran t_first when v(vco_out)=vh rise=2 from=$&t_win_cs
    meas tran t_last when v(vco_out)=vh rise=12 from=$&t_win_cs
  end

  * the capture: V(RS) and VIV at their tops, HOLD when the ring starts
  let tw0 = t_twr_cs
  let tw1 = t_twr_end_cs
  meas tran vrs_pk max v(vrs) from=$&tw0 to=$&tw1
  meas tran viv_pk max v(xtop.xmon.viv) from=$&tw0 to=$&tw1
  meas tran vz_v find v(xtop.xmon.vz) at=$&tw1
  meas tran hold_v find v(xtop.xmon.hold) at=$&t_win_cs

  * bias core current at the end; a run from a wrong state shows here
  let ibias_ua = 1e6 * abs(@n.xtop.xmon.xbias.xmn1.nsg13_lv_nmos[ids])
  echo "ibias_s{$shift}_ua = $&ibias_ua"

  let vrs_mv = 1000 * vrs_pk
  let viv_mv = 1000 * (viv_pk - vz_v)
  let sig_mv = 1000 * (hold_v - vz_v)
  let held = sig_mv / viv_mv
  let gain_eff = sig_mv / vrs_mv
  echo "vrs_s{$shift}_mv = $&vrs_mv"
  echo "viv_s{$shift}_mv = $&viv_mv"
  echo "sig_s{$shift}_mv = $&sig_mv"
  echo "held_s{$shift} = $&held"
  echo "geff_s{$shift} = $&gain_eff"

  * mean frequency over 10 periods after the window opens
  if t_last gt 0
    let f_mhz = 10 / (t_last - t_first) / 1e6
    echo "f_s{$shift}_mhz = $&f_mhz"
    let t_next = t_win_cs + 12.5 / (f_mhz * 1e6)
    set t_stop = "$&t_next"
  else
    echo "shift $shift: no frequency, the VCO gave fewer than 12 edges in the window"
  end
  destroy all
end
.endc
.end
