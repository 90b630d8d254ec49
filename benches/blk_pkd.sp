kw_pkd block bench: sawtooth tracking, reset release, droop, supply ripple and gated current

* stimulus
.param vz=0.1 rsrc=18k cload=20f
.param s_low=30m s_min=60m s_mid=120m s_max=200m top_slow=0.33
.param t_rst=20n t_rst_len=60n t_gap=40n t_rise=700n t_fall=2n t_after=100n
.param t_droop=40u t_ripple=2u ripple=20m f_ripple=10meg
.param sig=120m rphase=0 ron=0 t_ron=0 t_off=1
.param t_rel={t_rst + t_rst_len}
.param t_ramp={t_rel + t_gap}
.param t_top={t_ramp + t_rise}
.param t_held={t_top + t_fall + t_after}
.csparam vz={vz} s_low={s_low} s_min={s_min} s_mid={s_mid} s_max={s_max} top_slow={top_slow}
.csparam t_rel={t_rel} t_ramp={t_ramp} t_top={t_top} t_held={t_held}
.csparam t_droop={t_droop} t_ripple={t_ripple} f_ripple={f_ripple}

* supply with optional ripple, DUT current measured on its own branch
vdc vddm_dc 0 {vdd}
vrip vddm vddm_dc sin(0 {ripple*ron} {f_ripple} {t_ron} 0 {rphase})
vmeas vddm vddm_pkd 0

* bias from kw_bias, its other outputs parked on VDDM
ven en_src 0 pwl(0 {vdd} {t_off} {vdd} {t_off + 1n} 0)
ren en_src en 1k
xbias en isnk itail ilim itail_vco imin iwlt vddm 0 kw_bias
vpark1 isnk vddm 0
vpark2 itail_vco vddm 0
vpark3 imin vddm 0
vpark4 iwlt vddm 0

* VIV stand-in: VZ, a 700 ns ramp to VZ + sig, a 2 ns fall
vsig sig 0 pwl(0 {vz} {t_ramp} {vz} {t_top} {vz + sig} {t_top + t_fall} {vz})
rsig sig viv {rsrc}

* reset pulse, released t_gap before the ramp
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + 0.2n} {vdd} {t_rel} {vdd} {t_rel + 0.2n} 0)
rrst rst_src pd_rst 200

* VCO input load on HOLD
cl hold 0 {cload}

xdut viv hold pd_rst itail ilim en vddm_pkd 0 kw_pkd

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(viv) v(hold) i(vmeas)

let t_after_fall = t_held - t_top
set t_rel = "$&t_rel"
set t_ramp = "$&t_ramp"
set t_held = "$&t_held"
let t_stop = t_held + 50n
set t_stop = "$&t_stop"

* figures, kept in the constant plot across the runs
let fractions = vector(5)
let errors = vector(5)
let overshoots = vector(5)
let idd_ua = 0
let droop_mv = 0
let drift_mv = 0
let ripple_track_mv = 0
let ripple_hold_mv = 0
let ripple_hold_avg_mv = 0
let idd_off_na = 0
let hold_ref = 0

* capture at each signal size
let index = 0
foreach size s_low s_min s_mid s_max top_slow
  let s = $size
  if index eq 4
    let s = top_slow - vz
  end
  set s = "$&s"
  alterparam sig = $s
  reset
  echo "capture, S = $s V"
  tran 0.5n $t_stop 0 5n
  meas tran viv_top max v(viv) from=$t_ramp to=$t_held
  meas tran hold_held find v(hold) at=$t_held
  meas tran hold_rel max v(hold) from=$t_rel to=$t_ramp
  meas tran viv_rel find v(viv) at=$t_ramp
  let fractions[index] = (hold_held - vz) / (viv_top - vz)
  let errors[index] = 100 * (viv_top - hold_held) / s
  let overshoots[index] = 1000 * (hold_rel - viv_rel)
  echo "  top $&viv_top V, held $&hold_held V"
  if index eq 2
    meas tran i_track avg i(vmeas) from=$t_ramp to=$t_held
    let idd_ua[0] = 1e6 * i_track
  end
  let index = index + 1
end

* tracking: error against S, and spread of the held fraction over 60, 120 and 200 mV
let err30_pct = errors[0]
let err60_pct = errors[1]
let err120_pct = errors[2]
let err200_pct = errors[3]
let err_top_pct = errors[4]
let track_err_pct = vecmax(abs(errors[1,3]))
let frac_set = fractions[1,3]
let frac_spread_pct = 100 * (vecmax(frac_set) - vecmin(frac_set)) / mean(frac_set)
let ovs_rel_mv = vecmax(overshoots)
let frac120 = fractions[2]
echo "err30_pct = $&err30_pct"
echo "err60_pct = $&err60_pct"
echo "err120_pct = $&err120_pct"
echo "err200_pct = $&err200_pct"
echo "err_top_pct = $&err_top_pct"
echo "track_err_pct = $&track_err_pct    (limit 1)"
echo "frac120 = $&frac120"
echo "frac_spread_pct = $&frac_spread_pct    (limit 0.2)"
echo "ovs_rel_mv = $&ovs_rel_mv    (limit 0.5)"
echo "idd_ua = $&idd_ua    (limit 50)"

* droop over the 40 us window after a 120 mV capture
alterparam sig = $&s_mid
reset
echo "hold, 40 us"
let t_end = t_held + t_droop
set t_end = "$&t_end"
tran 0.5n $t_end 0 50n
meas tran hold_start find v(hold) at=$t_held
meas tran hold_end find v(hold) at=$t_end
let drift_mv[0] = 1000 * (hold_end - hold_start)
let droop_mv[0] = abs(drift_mv)
echo "drift_mv = $&drift_mv"
echo "droop_mv = $&droop_mv    (limit 1)"

* ripple while tracking: 120 mV capture at four phases against the quiet one
alterparam sig = $&s_mid
reset
tran 0.5n $t_stop 0 5n
meas tran hold_quiet find v(hold) at=$t_held
let hold_ref[0] = hold_quiet
foreach phase 0 90 180 270
  let ph = $phase - 360 * f_ripple * t_top
  set ph = "$&ph"
  alterparam ron = 1
  alterparam t_ron = 0
  alterparam rphase = $ph
  reset
  echo "ripple while tracking, phase $phase at the top"
  tran 0.5n $t_stop 0 1n
  meas tran hold_rip find v(hold) at=$t_held
  let delta = 1000 * abs(hold_rip - hold_ref)
  if delta gt ripple_track_mv
    let ripple_track_mv[0] = delta
  end
end
echo "ripple_track_mv = $&ripple_track_mv    (limit 0.27)"

* ripple while holding: on from 50 ns after the fall, HOLD's excursion from the quiet hold
let t_on = t_held - t_after_fall / 2
let t_rip_end = t_held + t_ripple
set t_on = "$&t_on"
set t_rip_end = "$&t_rip_end"
alterparam ron = 1
alterparam t_ron = $t_on
alterparam rphase = 0
reset
echo "ripple while holding"
tran 0.5n $t_rip_end 0 1n
meas tran hold_rip_max max v(hold) from=$t_held to=$t_rip_end
meas tran hold_rip_min min v(hold) from=$t_held to=$t_rip_end
meas tran hold_rip_avg avg v(hold) from=$t_held to=$t_rip_end
let excursion = vector(2)
let excursion[0] = 1000 * abs(hold_rip_max - hold_ref)
let excursion[1] = 1000 * abs(hold_rip_min - hold_ref)
let ripple_hold_mv[0] = vecmax(excursion)
let ripple_hold_avg_mv[0] = 1000 * (hold_rip_avg - hold_ref)
echo "ripple_hold_avg_mv = $&ripple_hold_avg_mv"
echo "ripple_hold_mv = $&ripple_hold_mv    (limit 0.27)"

* gated off: enable and bias sinks off, current taken once the block has settled
alterparam ron = 0
alterparam t_off = 200n
reset
echo "gated off"
tran 1n 3u 0 20n
meas tran i_off avg i(vmeas) from=2u to=3u
let idd_off_na[0] = 1e9 * i_off
echo "idd_off_na = $&idd_off_na    (limit 8)"
.endc
.end
