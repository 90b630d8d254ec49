* kalagewatch channel against pull-up shift
.include $ROOT/spice/kw_row16.spice
.include $ROOT/spice/kw_monitor.spice
.include $ROOT/spice/kw_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/kw_stim.spice

xtop en test pd_rst run wli pre_n we sae d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vco_out vdda vddm 0 kw_top

* sequence times as nodes the control script can read
vtwr t_twr 0 {t_twr}
rtwr t_twr 0 1meg
vtwre t_twr_end 0 {t_twr_end}
rtwre t_twr_end 0 1meg
vtwin t_win 0 {t_win}
rtwin t_win 0 1meg

* V(RS), the sensed voltage
bvrs vrs 0 v=v(vdda)-v(xtop.xmon.vsns)

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vco_out) v(vddm) v(vrs) v(xtop.xmon.viv) v(xtop.xmon.hold) v(xtop.xmon.vz) v(t_twr) v(t_twr_end) v(t_win)

* drawn values of the stressed pull-ups of P = 0x5A3C
let drawn = vector(16)
foreach c 2 3 4 5 9 11 12 14
  let drawn[$c] = @n.xtop.xrow.xc{$c}.xpul.nsg13_lv_pmos[delvto]
end
foreach c 0 1 6 7 8 10 13 15
  let drawn[$c] = @n.xtop.xrow.xc{$c}.xpur.nsg13_lv_pmos[delvto]
end

* window long enough for 32 periods at 40 MHz
set t_stop = 4.4e-6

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

  * the capture: V(RS) and VIV at their tops, HOLD when the ring starts
  let tw0 = v(t_twr)[0]
  let tw1 = v(t_twr_end)[0]
  let twin = v(t_win)[0]
  meas tran vrs_pk max v(vrs) from=$&tw0 to=$&tw1
  meas tran viv_pk max v(xtop.xmon.viv) from=$&tw0 to=$&tw1
  meas tran vz_v find v(xtop.xmon.vz) at=$&tw1
  meas tran hold_v find v(xtop.xmon.hold) at=$&twin

  * mean frequency over 30 periods after the window opens
  let vh = 0.5 * v(vddm)[0]
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(vco_out)=vh rise=2 from=$&twin
  meas tran t_last when v(vco_out)=vh rise=32 from=$&twin

  * bias core current at the end, so that a run from a wrong state shows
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
  if t_last gt 0
    let f_mhz = 30 / (t_last - t_first) / 1e6
    echo "f_s{$shift}_mhz = $&f_mhz"
  else
    echo "shift $shift: fewer than 32 VCO edges after the window opened"
  end
  destroy all
end
.endc
.end
