kw_pkd loop gain while tracking, biased by kw_bias

* supply, enable and the real bias
vddm vddm 0 {vdd}
ven en 0 {vdd}
vrst pd_rst 0 0
xbias en isnk itail ilim itail_vco imin iwlt vddm 0 kw_bias
vsnk isnk vddm 0
vtvco itail_vco vddm 0
vmin imin vddm 0
vwlt iwlt vddm 0

* input through the source impedance, AC drive
vsig sig 0 dc 0.2 ac 1
rsig sig viv 1k

* VCO input load, the charge current the loop must deliver, and a clamp to find the limit
cload hold 0 20f
isink hold 0 1u
rclamp hold hold_ref 1e15
vref hold_ref 0 0

xdut viv hold pd_rst itail ilim en vddm 0 kw_pkd

.control
set num_threads=1
let limit = vector(2)
let charges = vector(8)
let worst = vector(4)
let worst[0] = 180

foreach viv_now 0.1 0.2 0.33
  alter vsig dc=$viv_now

  * find the charger's limit at this VIV with HOLD clamped 100 mV below it
  let clamp_level = $viv_now - 0.1
  alter vref dc=$&clamp_level
  alter isink dc=0
  alter rclamp r=1
  op
  let limit[0] = (v(hold) - v(hold_ref)) / 1
  alter rclamp r=1e15
  let limit_ua = 1e6 * limit[0]
  echo "VIV $viv_now V: charger limit $&limit_ua uA"
  let charges[0] = 75e-9
  let charges[1] = 250e-9
  let charges[2] = 1e-6
  let charges[3] = 3e-6
  let charges[4] = 0.3 * limit[0]
  let charges[5] = 0.6 * limit[0]
  let charges[6] = 0.8 * limit[0]
  let charges[7] = 0.9 * limit[0]
  let k = 0
  while k < 8
    let charge = charges[k]
    let charge_ua = 1e6 * charge
    set charge_text = "$&charge_ua"
    alter isink dc=$&charge
    ac dec 100 10k 10g

    * the follower's feedback is HOLD itself, so the loop gain is H / (1 - H)
    let closed = v(hold) / v(viv)
    let loop = closed / (1 - closed)
    let loop_mag = abs(loop)
    let loop_phase = 180 / pi * cph(loop)
    let index = vector(length(loop_mag))
    let last = vecmax((loop_mag ge 1) * index)
    let margin = 180 + loop_phase[last]
    let crossing_mhz = real(frequency[last]) / 1e6
    echo "VIV $viv_now V, charge $charge_text uA: margin $&margin deg at $&crossing_mhz MHz"
    if last eq 0
      echo "VIV $viv_now V, charge $charge_text uA: no crossover above 10 kHz"
    end
    if (last gt 0) and (margin lt worst[0])
      let worst[0] = margin
      let worst[1] = $viv_now
      let worst[2] = $charge_text
      let worst[3] = crossing_mhz
    end
    destroy
    let k = k + 1
  end
end

let pm_deg = worst[0]
let pm_viv_v = worst[1]
let pm_charge_ua = worst[2]
let ugf_mhz = worst[3]
echo "pm_deg = $&pm_deg"
echo "pm_viv_v = $&pm_viv_v"
echo "pm_charge_ua = $&pm_charge_ua"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
