kw_pkd loop gain while tracking, biased by kw_bias

* operating points: charger current up to the tail's limit, VIV over its range
.param viv_lo=0.1 viv_mid=0.2 viv_hi=0.33 rsrc=18k cload=20f
.param ich_track=0.09u

* supply, bias and enable
vddm vddm 0 {vdd}
ven en 0 {vdd}
xbias en isnk itail ilim itail_vco imin iwlt vddm 0 kw_bias
vpark1 isnk vddm 0
vpark2 itail_vco vddm 0
vpark3 imin vddm 0
vpark4 iwlt vddm 0
vrst pd_rst 0 0

* input through the I-V stage's output resistance, AC drive
vsig sig 0 dc {viv_mid} ac 1
rsig sig viv {rsrc}

* VCO input load, and a sink that sets the charger's current
cl hold 0 {cload}
isink hold 0 {ich_track}

xdut viv hold pd_rst itail ilim en vddm 0 kw_pkd

.csparam viv_lo={viv_lo} viv_mid={viv_mid} viv_hi={viv_hi} ich_track={ich_track}

.control
set num_threads=1
save v(viv) v(hold) v(sig)

* worst margin over the grid, kept in the constant plot
let pm_deg = 1000
let pm_viv = 0
let pm_ich_ua = 0
let pm_ugf_mhz = 0
let beyond_limit = 0
let currents = vector(6)
let currents[0] = ich_track
let currents[1] = 0.3u
let currents[2] = 1u
let currents[3] = 3u
let currents[4] = 10u
let currents[5] = 15u

let index = 0
foreach level viv_lo viv_mid viv_hi
  let index[0] = 0
  while index lt 6
    let vin = $level
    let ich = currents[index]
    set vin = "$&vin"
    set ich = "$&ich"
    alter vsig dc = $vin
    alter isink dc = $ich
    ac dec 100 1k 10g

    * HOLD follows VIV, so the loop gain is H / (1 - H)
    let closed = v(hold) / v(sig)
    let loop = closed / (1 - closed)
    let loop_mag = mag(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac gain_low find loop_mag at=1k
    let ich_ua = 1e6 * $ich

    * skip a point where the charger cannot carry the current and the loop has let go
    if gain_low lt 10
      echo "VIV $vin V, charger $&ich_ua uA: beyond the charger's limit"
      let beyond_limit[0] = beyond_limit + 1
    else
      meas ac ugf when loop_mag=1 fall=last
      meas ac phase_ugf find loop_phase at=ugf
      let pm = 180 + phase_ugf
      let ugf_mhz = ugf / 1e6
      echo "VIV $vin V, charger $&ich_ua uA: pm $&pm deg at $&ugf_mhz MHz"
      if pm lt pm_deg
        let pm_deg[0] = pm
        let pm_viv[0] = $vin
        let pm_ich_ua[0] = ich_ua
        let pm_ugf_mhz[0] = ugf_mhz
      end
    end
    let index[0] = index + 1
  end
end

echo "beyond_limit = $&beyond_limit"
echo "pm_viv = $&pm_viv"
echo "pm_ich_ua = $&pm_ich_ua"
echo "pm_ugf_mhz = $&pm_ugf_mhz"
echo "pm_deg = $&pm_deg    (limit 45, budget 55)"
.endc
.end
