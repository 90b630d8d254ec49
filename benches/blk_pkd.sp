kw_pkd block bench: reset, peak, settling and droop

* supply, bias sinks and enable
vddm vddm 0 {vdd}
itail itail 0 10u
ilim ilim 0 10u
ven en_src 0 {vdd}
ren en_src en 1k

* VIV stand-in: VZ, a 20 ns rise to 0.25 V, a flat top, then back to VZ
vsig sig 0 pwl(0 0.1 200n 0.1 220n 0.25 260n 0.25 280n 0.1)
rsig sig viv 1k

* reset pulse, released 50 ns before the rise
vrst rst_src 0 pulse(0 {vdd} 50n 200p 200p 100n 100u)
rrst rst_src pd_rst 200

* VCO input load on HOLD
cload hold 0 20f

xdut viv hold pd_rst itail ilim en vddm 0 kw_pkd

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(viv) v(hold) v(pd_rst) i(vddm) v(xdut.p)
tran 0.05n 40.4u 0 1n

* overshoot after the reset is released
meas tran rest_viv find v(viv) at=198n
meas tran rest_max max v(hold) from=151n to=199n
let ovs_rst_mv = 1000 * (rest_max - rest_viv)
echo "ovs_rst_mv = $&ovs_rst_mv"

* settling 10 ns after the input's peak, and the lag at the peak
meas tran peak_viv max v(viv) from=200n to=300n
meas tran hold_peak find v(hold) at=220n
meas tran hold_10 find v(hold) at=230n
let lag_mv = 1000 * (peak_viv - hold_peak)
let settle_mv = 1000 * abs(peak_viv - hold_10)
echo "lag_mv = $&lag_mv"
echo "settle_mv = $&settle_mv"

* peak overshoot once the input has fallen
meas tran hold_max max v(hold) from=200n to=400n
let ovs_mv = 1000 * (hold_max - peak_viv)
echo "ovs_mv = $&ovs_mv"

* droop over 40 us of holding
meas tran hold_start find v(hold) at=350n
meas tran hold_end find v(hold) at=40.35u
let drift_mv = 1000 * (hold_end - hold_start)
let droop_mv = abs(drift_mv)
echo "drift_mv = $&drift_mv"
echo "droop_mv = $&droop_mv"

* supply current while tracking and while holding
meas tran supply_track avg i(vddm) from=160n to=199n
meas tran supply_hold avg i(vddm) from=1u to=2u
let idd_ua = -1e6 * supply_track
let idd_hold_ua = -1e6 * supply_hold
echo "idd_ua = $&idd_ua"
echo "idd_hold_ua = $&idd_hold_ua"

* gate the block off with its bias sinks
alter ven dc=0
alter itail dc=0
alter ilim dc=0
op
let idd_off_na = -1e9 * i(vddm)
echo "idd_off_na = $&idd_off_na"
.endc
.end
