kw_pkd hold droop over the full counting window

* stimulus
.param vz=0.1 span=0.2 trise=800n tfall=2n tstart=300n

* supply, enable and the bias as in the product
vddm vddm 0 {vdd}
ven en 0 {vdd}
xbias en isnk itail ilim itail_vco imin iwlt vddm 0 kw_bias
vsnk isnk vddm 0
vtvco itail_vco vddm 0
vmin imin vddm 0
vwlt iwlt vddm 0

* one sawtooth through a 1 k source impedance, then VIV stays at VZ
vsig sig 0 pwl(0 {vz} {tstart} {vz} {tstart + trise} {vz + span} {tstart + trise + tfall} {vz})
rsig sig viv 1k

* reset released 150 ns before the rise
vrst rst_src 0 pulse(0 {vdd} 50n 200p 200p 100n 1)
rrst rst_src pd_rst 200

* VCO input load on HOLD
cload hold 0 20f

xdut viv hold pd_rst itail ilim en vddm 0 kw_pkd

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(hold)
let droops = vector(2)

* hold 40 us from 100 ns after the fall, at the top and at the bottom of the range
let k = 0
foreach span_now 0.2 0.06
  alterparam span = $span_now
  reset
  tran 1n 41.3u 0 20n
  meas tran start_value find v(hold) at=1.2u
  meas tran end_value find v(hold) at=41.2u
  let change_mv = 1000 * (end_value - start_value)
  echo "top $span_now V above VZ: HOLD moved $&change_mv mV in 40 us"
  let droops[k] = abs(change_mv)
  let k = k + 1
end
let droop_mv = vecmax(droops)
echo "droop_mv = $&droop_mv"
.endc
.end
