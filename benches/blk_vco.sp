kw_vco block testbench

* supply, enable and inputs through a source impedance
vdd vddm 0 {vdd}
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_src en 1k
vvz vz_src 0 0.1
rvz vz_src vz 1k
vhold hold_src 0 0.1
rhold hold_src hold 1k

* kw_bias on its own supply, so that the tail tracks R_d over corners
vbias vddb 0 {vdd}
xbias en isnk itail_pk ilim itail imin iwlt vddb 0 kw_bias
visnk isnk 0 0.6
vitailpk itail_pk 0 0.6
vilim ilim 0 0.6
viwlt iwlt 0 0.6

xdut hold vz itail imin en en vco_out vddm 0 kw_vco
cload vco_out 0 20f

.options method=gear reltol=1e-4
.control
set num_threads=1
save vddm vco_out i(vdd)
let vh = 0.6
let fpoint = vector(5)
let ipoint = vector(5)
let k = 0

* run one transient for each HOLD - VZ, a longer window where f is low
foreach dv 0 0.05 0.1 0.15 0.2
  let vhold = 0.1 + $dv
  alter vhold dc = $&vhold
  let twin = 40 / (1e9 * $dv + 7e6)
  let tstart = 300n
  let tstop = tstart + twin
  let tmax = twin / 4000
  tran $&tmax $&tstop 0 $&tmax
  let vh = v(vddm)[0] / 2

  * edges: first and last rising edge in the window, period count from a rough period
  let tfirst = -1
  let tlast = -1
  let tsecond = -1
  meas tran tfirst when v(vco_out)=$&vh rise=1 td=$&tstart
  meas tran tsecond when v(vco_out)=$&vh rise=2 td=$&tstart
  meas tran tlast when v(vco_out)=$&vh rise=last
  meas tran iavg avg i(vdd) from=$&tstart to=$&tstop
  if tfirst < 0 or tlast <= tsecond
    echo "error: no oscillation at HOLD - VZ = $dv"
    let fpoint[k] = 0
  else
    let periods = floor((tlast - tfirst) / (tsecond - tfirst) + 0.5)
    let fpoint[k] = periods / (tlast - tfirst)
  end
  let ipoint[k] = -iavg
  destroy tran1
  let k = k + 1
end

* report
let f0_mhz = fpoint[0] / 1e6
let f50_mhz = fpoint[1] / 1e6
let f100_mhz = fpoint[2] / 1e6
let f150_mhz = fpoint[3] / 1e6
let f200_mhz = fpoint[4] / 1e6
let slope = (fpoint[4] - fpoint[2]) / 0.1
let line50 = fpoint[2] - 0.05 * slope
let line150 = fpoint[2] + 0.05 * slope
let err50 = abs(fpoint[1] - line50) / line50
let err150 = abs(fpoint[3] - line150) / line150
let lin_err_pct = 100 * max(err50, err150)
let fmin_pct = 100 * fpoint[0] / fpoint[2]
let prop_ratio = 0.15 * (ln(fpoint[4]) - ln(fpoint[2])) / 0.1
let idd_ua = 1e6 * ipoint[4]
echo "f0_mhz = $&f0_mhz"
echo "f50_mhz = $&f50_mhz"
echo "f100_mhz = $&f100_mhz"
echo "f150_mhz = $&f150_mhz"
echo "f200_mhz = $&f200_mhz"
echo "lin_err_pct = $&lin_err_pct"
echo "fmin_pct = $&fmin_pct"
echo "prop_ratio = $&prop_ratio"
echo "idd_ua = $&idd_ua"
.endc
.end
