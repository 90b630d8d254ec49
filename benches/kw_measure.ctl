* one measurement of the channel, printed under $tag
tran 1n $t_stop 0 1n

* rerun a transient that stopped short with a finer step, which moves it off the failing point
let t_end = time[length(time) - 1]
let t_want = 0.999 * $t_stop
if t_end lt t_want
  echo "$tag: transient stopped at $&t_end, rerunning with a 0.5 ns step"
  tran 1n $t_stop 0 0.5n
end
let vh = 0.5 * v(vddm)[0]
let t_first = -1
let t_last = -1
meas tran t_first when v(vco_out)=vh rise=2 from=$&t_win_cs
meas tran t_last when v(vco_out)=vh rise=10 from=$&t_win_cs

* rerun a measurement that ended short of edges, 400 ns into the window
if t_last lt 0
  echo "$tag: fewer than 10 VCO edges in the window, rerunning longer"
  let t_long = t_win_cs + 400e-9
  set t_stop = "$&t_long"
  tran 1n $t_stop 0 1n
  let vh = 0.5 * v(vddm)[0]
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(vco_out)=vh rise=2 from=$&t_win_cs
  meas tran t_last when v(vco_out)=vh rise=10 from=$&t_win_cs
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

* the test write must have flipped the row (cell 2 holds 1 in P, 0 in ~P)
meas tran q_before find v(xtop.xrow.xc2.q) at=$&t_twr_cs
meas tran q_after find v(xtop.xrow.xc2.q) at=$&t_twr_end_cs
let q_held = 1 - held_inverse_cs
let flipped = ((q_before gt 0.5 * vdda_cs) eq q_held) and ((q_after gt 0.5 * vdda_cs) ne q_held)
echo "flipped_{$tag} = $&flipped"
if flipped eq 0
  echo "$tag: the test write did not flip the row from its held pattern"
  let t_last = -1
end

* bias core current at the end; a run from a wrong state shows here
let ibias_ua = 1e6 * abs(@n.xtop.xmon.xbias.xmn1.nsg13_lv_nmos[ids])
echo "ibias_{$tag}_ua = $&ibias_ua"

* mean frequency over 8 periods after the window opens; size the next run from it
if t_last gt 0
  let f_mhz = 8 / (t_last - t_first) / 1e6
  echo "f_{$tag}_mhz = $&f_mhz"
  let t_next = t_win_cs + 12 / (f_mhz * 1e6)
  set t_stop = "$&t_next"
else
  echo "$tag: no frequency, the VCO gave fewer than 10 edges in the window"
end
