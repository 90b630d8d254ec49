kw_pkd block bench: sawtooth tracking, reset, droop, ripple and gated current

* stimulus
.param vz=0.1 span=0.12 trise=800n tfall=2n tstart=300n
.param trst=50n wrst=100n thold=40u
.param ripple=0 phase=0 toff=1
.param tfall_end={tstart + trise + tfall}

* supply with optional ripple, bias from kw_bias
vddm vddm 0 dc {vdd} sin({vdd} {ripple} 10meg 0 0 {phase})
vmeter vddm dut_vddm 0
ven en_src 0 pwl(0 {vdd} {toff} {vdd} {toff + 1n} 0)
ren en_src en 1k
xbias en isnk itail ilim itail_vco imin iwlt vddm 0 kw_bias
vsnk isnk vddm 0
vtvco itail_vco vddm 0
vmin imin vddm 0
vwlt iwlt vddm 0

* VIV sawtooth through a 1 k source impedance
vsig sig 0 pwl(0 {vz} {tstart} {vz} {tstart + trise} {vz + span} {tfall_end} {vz})
rsig sig viv 1k

* reset pulse, released 150 ns before the rise
vrst rst_src 0 pulse(0 {vdd} {trst} 200p 200p {wrst} 1)
rrst rst_src pd_rst 200

* VCO input load on HOLD
cload hold 0 20f

xdut viv hold pd_rst itail ilim en dut_vddm 0 kw_pkd

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vddm) v(viv) v(hold) i(vmeter) v(xdut.vddg)
let spans = vector(5)
let spans[0] = 0.06
let spans[1] = 0.12
let spans[2] = 0.2
let spans[3] = 0.03
let spans[4] = 0.23
let fractions = vector(5)
let errors = vector(5)
let kept = vector(4)
let three = vector(3)
let droops = vector(2)
let track_errors = vector(4)
let hold_errors = vector(4)

* track each sawtooth and read HOLD 100 ns after the fall
let k = 0
while k < 5
  let span_now = spans[k]
  alterparam span = $&span_now
  reset
  tran 0.5n 1.5u 0 2n
  meas tran top max v(viv) from=1.0u to=1.2u
  meas tran base find v(viv) at=299n
  meas tran held find v(hold) at=1.202u
  let errors[k] = 100 * (held - top) / (top - base)
  let fractions[k] = (held - base) / (top - base)
  if k eq 0
    meas tran rest_max max v(hold) from=151n to=299n
    let kept[0] = 1000 * (rest_max - base)
  end
  if k eq 1
    meas tran supply avg i(vmeter) from=600n to=1000n
    meas tran switch_node find v(xdut.vddg) at=1.0u
    let kept[1] = 1e6 * supply
    let kept[2] = 1000 * (v(vddm)[0] - switch_node)
    let kept[3] = held
  end
  let k = k + 1
end
echo "tracking, 800 ns rise, HOLD 100 ns after the fall"
let err60_pct = errors[0]
let err120_pct = errors[1]
let err200_pct = errors[2]
let frac60 = fractions[0]
let frac120 = fractions[1]
let frac200 = fractions[2]
echo "err60_pct = $&err60_pct"
echo "err120_pct = $&err120_pct"
echo "err200_pct = $&err200_pct"
echo "  limit: each within 1 % of S"
echo "frac60 = $&frac60"
echo "frac120 = $&frac120"
echo "frac200 = $&frac200"
let three[0] = frac60
let three[1] = frac120
let three[2] = frac200
let frac_spread_pct = 100 * (vecmax(three) - vecmin(three)) / mean(three)
echo "frac_spread_pct = $&frac_spread_pct"
echo "  limit: at most 0.2 % of the held fraction"
let err30_pct = errors[3]
let err230_pct = errors[4]
let frac30 = fractions[3]
let frac230 = fractions[4]
echo "err30_pct = $&err30_pct"
echo "err230_pct = $&err230_pct"
echo "frac30 = $&frac30"
echo "frac230 = $&frac230"
echo "  headroom check: 30 mV, and a top at 0.33 V"
let ovs_rst_mv = kept[0]
let idd_ua = kept[1]
let switch_drop_mv = kept[2]
echo "ovs_rst_mv = $&ovs_rst_mv"
echo "  limit: below 0.5 mV"
echo "idd_ua = $&idd_ua"
echo "  limit: at most 50 uA at tt"
echo "switch_drop_mv = $&switch_drop_mv"

* hold over the full window at two tops
let k = 0
foreach span_now 0.2 0.06
  alterparam span = $span_now
  reset
  tran 1n 41.3u 0 20n
  meas tran start_value find v(hold) at=1.2u
  meas tran end_value find v(hold) at=41.2u
  let droops[k] = 1000 * abs(end_value - start_value)
  let k = k + 1
end
let droop_mv = vecmax(droops)
echo "droop_mv = $&droop_mv"
echo "  limit: at most 1 mV over 40 us at fast and fs, 85 C"

* ripple of 20 mV, 10 MHz at four phases against the quiet run
alterparam span = 0.12
alterparam ripple = 0.02
let k = 0
foreach phase_now 0 90 180 270
  alterparam phase = $phase_now
  reset
  tran 0.2n 2.2u 0 1n
  meas tran held find v(hold) at=1.202u
  meas tran hold_high max v(hold) from=1.202u to=2.2u
  meas tran hold_low min v(hold) from=1.202u to=2.2u
  let track_errors[k] = 1000 * abs(held - kept[3])
  let hold_errors[k] = 1000 * (hold_high - hold_low)
  let k = k + 1
end
let ripple_track_mv = vecmax(track_errors)
let ripple_hold_mv = vecmax(hold_errors)
echo "ripple_track_mv = $&ripple_track_mv"
echo "ripple_hold_mv = $&ripple_hold_mv"
echo "  limit: each at most 0.27 mV"

* gate the block off with its bias and read the supply late in the transient
alterparam ripple = 0
alterparam phase = 0
alterparam toff = 2u
reset
tran 10n 60u 0 200n
meas tran supply_off avg i(vmeter) from=50u to=60u
let idd_off_na = 1e9 * supply_off
echo "idd_off_na = $&idd_off_na"
echo "  limit: at most 8 nA at fast, 85 C"
.endc
.end
