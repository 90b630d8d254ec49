* one measurement of the channel, printed under $tag
.include $ROOT/benches/kw_tran.ctl
let vh = 0.5 * v(vddm)[0]
let t_first = -1
let t_last = -1
meas tran t_first when v(vco_out)=vh rise=2 from=$&t_win_cs
meas tran t_last when v(vco_out)=vh rise=4 from=$&t_win_cs

* rerun a measurement that ended short of edges, 400 ns into the window
if t_last lt 0
  echo "$tag: fewer than 4 VCO edges in the window, rerunning longer"
  let t_long = t_win_cs + 400e-9
  set t_stop = "$&t_long"
  .include $ROOT/benches/kw_tran.ctl
  let vh = 0.5 * v(vddm)[0]
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(vco_out)=vh rise=2 from=$&t_win_cs
  meas tran t_last when v(vco_out)=vh rise=4 from=$&t_win_cs
end

* capture: V(RS) and VIV at their tops, HOLD when the ring starts
meas tran vrs_pk max v(vrs) from=$&t_twr_cs to=$&t_twr_end_cs
meas tran viv_pk max v(xtop.xmon.viv) from=$&t_twr_cs to=$&t_twr_end_cs
meas tran vz_v find v(xtop.xmon.vz) at=$&t_twr_end_cs
meas tran hold_v find v(xtop.xmon.hold) at=$&t_win_cs
let vrs_mv = 1000 * vrs_pk
let viv_mv = 1000 * (viv_pk - vz_v)
let sig_mv = 1000 * (hold_v - vz_v)
let held = sig_mv / viv_mv
let gain_eff = sig_mv / vrs_mv
echo "vrs_{$tag}_mv = $&vrs_mv"
echo "viv_{$tag}_mv = $&viv_mv"
echo "sig_{$tag}_mv = $&sig_mv"
echo "held_{$tag} = $&held"
echo "geff_{$tag} = $&gain_eff"

* the test write must have flipped every cell from the held pattern
.include $ROOT/benches/kw_flips.ctl
echo "flipped_{$tag} = $&flipped"
if flipped eq 0
  echo "$tag: the test write flipped $&flips of the 16 cells from the held pattern"
  let t_last = -1
end

* bias core current at the end; a run from a wrong state shows here
let ibias_ua = 1e6 * abs(@n.xtop.xmon.xbias.xmn1.nsg13_lv_nmos[ids])
echo "ibias_{$tag}_ua = $&ibias_ua"

* mean frequency over 2 periods from the second rising edge in the window; size the next run
* from it. Two periods read f within 0.035 % of four (ripple bench's quiet, shifted and zero-
* amplitude runs at every corner, trapezoidal integration, clean-clone CI of 3079ea0), and
* 5 periods of this run's f still hold four rising edges after a 20 % fall of f (the largest
* fall from one run to the next is 15.4 %, read at fs, -20 C, from the 50 mV run to the 27 C
* calibration). The ring has run one clk cycle (2.75 periods at
* tt) when the window opens; its periods after the release read +2.6, +0.5, +0.1 and +0.04 %
* against the steady f and then stay within 0.03 % (read deck, tt, 27 C, 46 periods), so the
* periods from the second edge are steady. From the first edge, a fresh and an aged run read
* 0.03 and 0.05 % high, which moved the 50 mV change by 0.2 % of itself.
if t_last gt 0
  let f_mhz = 2 / (t_last - t_first) / 1e6
  echo "f_{$tag}_mhz = $&f_mhz"
  let t_next = t_win_cs + 5 / (f_mhz * 1e6)
  set t_stop = "$&t_next"
else
  echo "$tag: no frequency, the VCO gave fewer than 4 edges in the window"
end
