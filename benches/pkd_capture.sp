kw_pkd capture of a slow sawtooth on its own

* stimulus
.param vz=0.1 sig=120m rsrc=18k cload=20f
.param t_rst=20n t_rst_len=200n t_gap=300n t_rise=2u t_fall=2n t_after=200n
.param t_rel={t_rst + t_rst_len}
.param t_ramp={t_rel + t_gap}
.param t_top={t_ramp + t_rise}
.param t_held={t_top + t_fall + t_after}
.csparam vz={vz} sig={sig} t_ramp={t_ramp} t_held={t_held}

* supply, enable and the two 10 uA references that kw_bias sinks
vddm vddm 0 {vdd}
ven en 0 {vdd}
itail itail 0 10u
ilim ilim 0 10u

* VIV stand-in: VZ, a 2 us ramp to VZ + sig, a 2 ns fall
vsig src 0 pwl(0 {vz} {t_ramp} {vz} {t_top} {vz + sig} {t_top + t_fall} {vz})
rsig src viv {rsrc}

* reset, released before the ramp
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + 0.2n} {vdd} {t_rel} {vdd} {t_rel + 0.2n} 0)
rrst rst_src pd_rst 200

* VCO input load on HOLD
cl hold 0 {cload}

xdut viv hold pd_rst itail ilim en vddm 0 kw_pkd

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(viv) v(hold)
set t_ramp = "$&t_ramp"
set t_held = "$&t_held"

* capture and hold
echo "capture, 120 mV in 2 us"
tran 1n $t_held 0 5n
meas tran viv_top max v(viv) from=$t_ramp to=$t_held
meas tran hold_held find v(hold) at=$t_held
let err_pct = 100 * (viv_top - hold_held) / (viv_top - vz)
echo "top $&viv_top V, held $&hold_held V"
echo "err_pct = $&err_pct"
.endc
.end
