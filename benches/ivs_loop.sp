kw_ivs current conveyor loop gain, broken at the gate of M5

* The loop (X, M5, A, M1, G, M2) is broken at the gate of M5, the one wire that all of it passes
* through. Extraction leaves no wire there to cut, so scripts/loop_bench.py moves that gate to
* x_loop in the simulated netlist and Tian's probe joins the two again. The probe is 0 V at DC,
* so the operating point is the closed loop's own.

.include $ROOT/spice/kw_monitor.spice

* supplies and controls, tracking with the ring held
vdda vdda 0 {vdda}
vddm vddm 0 {vdd}
ven en 0 {vdd}
vtest test 0 {vdd}
vrst pd_rst 0 0
vrun run 0 0

* the whole monitor loads VIV and VZ, and kw_bias biases it
xmon en test pd_rst run iwlt vco_out vdda vddar vddm 0 kw_monitor
xwl wli test iwlt wl vdda 0 kw_wldrv
vwli wli 0 0

* Row current drawn from the cell rail through the steering switch. The row's own output
* resistance is far above RS, and the rail's 2.4 pF shorts it well below the loop's crossover,
* so a DC source sets the row current.
irow vddar 0 dc 0

* Tian probe at the gate of M5
vprobe xmon.xivs.x_loop xmon.xivs.x dc 0 ac 0
iprobe 0 xmon.xivs.x dc 0 ac 0

.control
set num_threads=1

foreach row_ua 0 150 300 550
  set tag = row$row_ua
  let row_now = $row_ua * 1e-6
  alter irow dc = $&row_now
  echo "loop point $tag"

  * print the operating point
  op
  let vsns_now = v(xmon.vsns)
  let vrs_mv = 1000 * (v(vdda) - v(xmon.vsns))
  let viv_now = v(xmon.viv)
  let vz_now = v(xmon.vz)
  let x_now = v(xmon.xivs.x)
  let g_now = v(xmon.xivs.g)
  let a_now = v(xmon.xivs.a)
  let b_now = v(xmon.xivs.b)
  echo "vrs_{$tag}_mv = $&vrs_mv"
  echo "viv_{$tag}_v = $&viv_now"
  echo "vz_{$tag}_v = $&vz_now"
  echo "x_{$tag}_v = $&x_now"
  echo "g_{$tag}_v = $&g_now"
  echo "a_{$tag}_v = $&a_now"
  echo "b_{$tag}_v = $&b_now"
  destroy all

  * inject in series, then in shunt
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 100 10g
  wrdata {$tag}_voltage.txt v(xmon.xivs.x) v(xmon.xivs.x_loop) i(vprobe)
  destroy all
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 100 10g
  wrdata {$tag}_current.txt v(xmon.xivs.x) v(xmon.xivs.x_loop) i(vprobe)
  destroy all
  alter iprobe acmag = 0
end

echo "loop_done = 1"
.endc
.end
