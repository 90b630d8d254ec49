kw_vco follower loop gains, broken at the gates of MNFH and MNFZ

* Each flipped voltage follower closes its loop from Y through the gate of its feedback device
* (MNFH, MNFZ) and the cascode back to X. The copies MNCH and MNCZ stay on Y, so the split is
* made at the feedback device's gate alone: scripts/loop_bench.py moves that gate to Y*_loop
* and Tian's probe joins the two again. Each loop is measured with the other one closed.

* supplies and controls, ring held
vddm vddm 0 {vdd}
vdda vdda 0 {vdda}
ven en 0 {vdd}
vrun run 0 0

* bias, and the I-V stage for VZ with no row current
xbias en isnk itail_pk ilim itail_vco imin iwlt vddm 0 kw_bias
xivs vdda vsns viv vz isnk en 0 kw_ivs
vtail itail_pk vddm 0
vlim ilim vddm 0
vwlt iwlt vddm 0

* HOLD on a hold capacitor as drawn in kw_pkd, set through 1 Mohm
vhold hold_set 0 dc 0.2
rhold hold_set hold 1meg
xch hold 0 cap_cmim w=26e-6 l=26e-6 m=1

xdut hold vz itail_vco imin en run vco_out vddm 0 kw_vco

* estimated wires, as in the monitor
xwvsns vsns 0 cparasitic c=40f
xwviv viv 0 cparasitic c=15f
xwvz vz 0 cparasitic c=25f
xwhold hold 0 cparasitic c=15f
xwisnk isnk 0 cparasitic c=20f
xwitvco itail_vco 0 cparasitic c=20f
xwimin imin 0 cparasitic c=20f
xwvco vco_out 0 cparasitic c=10f

* Tian probes at the feedback gates
vprobe_h xdut.yh_loop xdut.yh dc 0 ac 0
iprobe_h 0 xdut.yh dc 0 ac 0
vprobe_z xdut.yz_loop xdut.yz dc 0 ac 0
iprobe_z 0 xdut.yz dc 0 ac 0

.control
set num_threads=1

* read VZ, then set HOLD above it
op
let vz_level = v(vz)
set vz_text = "$&vz_level"
destroy all

foreach signal_mv 0 50 100 150 200
  let hold_now = $vz_text + $signal_mv / 1000
  alter vhold dc = $&hold_now

  * print the operating point
  op
  let signal_now = 1000 * (v(hold) - v(vz))
  let xh_now = v(xdut.xh)
  let xz_now = v(xdut.xz)
  let yh_now = v(xdut.yh)
  let yz_now = v(xdut.yz)
  let nc_now = v(xdut.nc)
  echo "signal_s{$signal_mv}_mv = $&signal_now"
  echo "xh_s{$signal_mv}_v = $&xh_now"
  echo "xz_s{$signal_mv}_v = $&xz_now"
  echo "yh_s{$signal_mv}_v = $&yh_now"
  echo "yz_s{$signal_mv}_v = $&yz_now"
  echo "nc_s{$signal_mv}_v = $&nc_now"
  destroy all

  * inject in series, then in shunt, at each follower
  foreach side h z
    set tag = {$side}{$signal_mv}
    echo "loop point $tag"
    alter vprobe_{$side} acmag = 1
    alter iprobe_{$side} acmag = 0
    ac dec 40 100 10g
    wrdata {$tag}_voltage.txt v(xdut.y{$side}) v(xdut.y{$side}_loop) i(vprobe_{$side})
    destroy all
    alter vprobe_{$side} acmag = 0
    alter iprobe_{$side} acmag = 1
    ac dec 40 100 10g
    wrdata {$tag}_current.txt v(xdut.y{$side}) v(xdut.y{$side}_loop) i(vprobe_{$side})
    destroy all
    alter iprobe_{$side} acmag = 0
  end
end

echo "loop_done = 1"
.endc
.end
