kw_pkd loop gain while tracking

* supply, bias sinks and enable
vddm vddm 0 {vdd}
itail itail 0 10u
ilim ilim 0 10u
ven en 0 {vdd}
vrst pd_rst 0 0

* input at VZ + 0.1 V through the source impedance, AC drive
vsig sig 0 dc 0.2 ac 1
rsig sig viv 1k

* VCO input load and a small sink that keeps the charger conducting
cload hold 0 20f
isink hold 0 3u

xdut viv hold pd_rst itail ilim en vddm 0 kw_pkd

.control
set num_threads=1
save v(viv) v(hold)
ac dec 100 1k 10g

* the follower's feedback is HOLD itself, so the loop gain is T / (1 - T)
let closed = v(hold) / v(viv)
let loop = closed / (1 - closed)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf when loop_mag=1 fall=last
meas ac phase_ugf find loop_phase at=ugf
meas ac dc_gain find loop_mag at=1k
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
let dc_gain_db = 20 * log10(dc_gain)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
