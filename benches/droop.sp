kw_pkd droop over the counting window, biased by kw_bias

* stimulus
.param vz=0.1 sig=120m rsrc=18k cload=20f
.param t_rst=20n t_rst_len=60n t_gap=40n t_rise=700n t_fall=2n t_after=100n t_window=40u
.param t_rel={t_rst + t_rst_len}
.param t_ramp={t_rel + t_gap}
.param t_top={t_ramp + t_rise}
.param t_start={t_top + t_fall + t_after}
.param t_end={t_start + t_window}
.csparam t_start={t_start} t_end={t_end}

* supply, bias and enable
vddm vddm 0 {vdd}
ven en 0 {vdd}
xbias en isnk itail ilim itail_vco imin iwlt vddm 0 kw_bias
vpark1 isnk vddm 0
vpark2 itail_vco vddm 0
vpark3 imin vddm 0
vpark4 iwlt vddm 0

* capture of a 120 mV sawtooth, then VIV back at VZ for the window
vsig src 0 pwl(0 {vz} {t_ramp} {vz} {t_top} {vz + sig} {t_top + t_fall} {vz})
rsig src viv {rsrc}
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + 0.2n} {vdd} {t_rel} {vdd} {t_rel + 0.2n} 0)
rrst rst_src pd_rst 200
cl hold 0 {cload}

xdut viv hold pd_rst itail ilim en vddm 0 kw_pkd

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(hold)
set t_start = "$&t_start"
set t_end = "$&t_end"

* hold over the whole window; nothing switches, so let the step grow
echo "capture, then hold for 40 us"
tran 0.5n $t_end 0 50n
meas tran hold_start find v(hold) at=$t_start
meas tran hold_end find v(hold) at=$t_end
let drift_mv = 1000 * (hold_end - hold_start)
let droop_mv = abs(drift_mv)
echo "drift_mv = $&drift_mv"
echo "droop_mv = $&droop_mv    (limit 1)"
.endc
.end
