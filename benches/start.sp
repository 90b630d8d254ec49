kw_bias start-up testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_fast=10n t_slow=100u
.param t_vdda=20u t_vdda_ramp=10u
.param t_on1=10u t_off=40u t_on2=60u tedge=0.1n
.param t_nominal=30u t_nominal_end=39.9u t_final=120u t_stop=130u

* sequence times for the control script
.csparam t_nominal_cs={t_nominal}
.csparam t_nominal_end_cs={t_nominal_end}
.csparam t_final_cs={t_final}
.csparam t_stop_cs={t_stop}

* bias block with its real consumers, a probe on every output
.subckt rig en vdda vddm
xbias en isnk itail_pk ilim itail_vco imin iwlt vddm 0 kw_bias
vp_isnk isnk_c isnk 0
vp_itail_pk itail_pk_c itail_pk 0
vp_ilim ilim_c ilim 0
vp_itail_vco itail_vco_c itail_vco 0
vp_imin imin_c imin 0
vp_iwlt iwlt_c iwlt 0

* pd_rst, run, test and the word line held low, as kw_ctrl holds them in the bias settle
xivs vdda vsns viv vz isnk_c en 0 kw_ivs
xpkd viv hold 0 itail_pk_c ilim_c en vddm 0 kw_pkd
xvco hold vz itail_vco_c imin_c en 0 vco_out vddm 0 kw_vco
xwl 0 0 iwlt_c wl vdda 0 kw_wldrv

* estimated wires as in kw_monitor
xwvsns vsns 0 cparasitic c=40f
xwviv viv 0 cparasitic c=15f
xwvz vz 0 cparasitic c=25f
xwhold hold 0 cparasitic c=15f
xwisnk isnk 0 cparasitic c=20f
xwitpk itail_pk 0 cparasitic c=20f
xwilim ilim 0 cparasitic c=20f
xwitvco itail_vco 0 cparasitic c=20f
xwimin imin 0 cparasitic c=20f
xwiwlt iwlt 0 cparasitic c=40f
xwvco vco_out 0 cparasitic c=10f
xcwl wl 0 cparasitic c=8f
.ends

* fast ramp of both supplies, EN tied high through 1 kohm
vfast_m fast_m 0 pwl(0 0 {t_fast} {vdd})
vfast_a fast_a 0 pwl(0 0 {t_fast} {vdda})
ren_fast fast_m fast_en 1k
xfast fast_en fast_a fast_m rig

* slow ramp of both supplies, EN tied high
vslow_m slow_m 0 pwl(0 0 {t_slow} {vdd})
vslow_a slow_a 0 pwl(0 0 {t_slow} {vdda})
ren_slow slow_m slow_en 1k
xslow slow_en slow_a slow_m rig

* VDDM up fast with EN tied high, VDDA later
vlate_m late_m 0 pwl(0 0 {t_fast} {vdd})
vlate_a late_a 0 pwl(0 0 {t_vdda} 0 {t_vdda+t_vdda_ramp} {vdda})
ren_late late_m late_en 1k
xlate late_en late_a late_m rig

* supplies up, then EN high, low and high again from a kit buffer
vtog_m tog_m 0 pwl(0 0 {t_fast} {vdd})
vtog_a tog_a 0 pwl(0 0 {t_fast} {vdda})
vtog_in tog_in 0 pwl(0 0 {t_on1} 0 {t_on1+tedge} {vdd} {t_off} {vdd} {t_off+tedge} 0
+ {t_on2} 0 {t_on2+tedge} {vdd})
xbuf_tog tog_en tog_in tog_m 0 sg13g2_buf_1
xtog tog_en tog_a tog_m rig

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(v.xfast.vp_isnk) i(v.xfast.vp_itail_pk) i(v.xfast.vp_ilim) i(v.xfast.vp_itail_vco) i(v.xfast.vp_imin) i(v.xfast.vp_iwlt)
save i(v.xslow.vp_isnk) i(v.xslow.vp_itail_pk) i(v.xslow.vp_ilim) i(v.xslow.vp_itail_vco) i(v.xslow.vp_imin) i(v.xslow.vp_iwlt)
save i(v.xlate.vp_isnk) i(v.xlate.vp_itail_pk) i(v.xlate.vp_ilim) i(v.xlate.vp_itail_vco) i(v.xlate.vp_imin) i(v.xlate.vp_iwlt)
save i(v.xtog.vp_isnk) i(v.xtog.vp_itail_pk) i(v.xtog.vp_ilim) i(v.xtog.vp_itail_vco) i(v.xtog.vp_imin) i(v.xtog.vp_iwlt)

* start every node at zero, so the start-up circuit does the work
tran 20n $&t_stop_cs 0 200n uic

* take the nominal of each output from the first enable of the toggle case
let nominal = vector(6)
let k = 0
foreach port isnk itail_pk ilim itail_vco imin iwlt
  meas tran inom avg i(v.xtog.vp_{$port}) from=$&t_nominal_cs to=$&t_nominal_end_cs
  let nominal[k] = inom
  let inom_ua = 1e6 * inom
  echo "{$port}_nominal_ua = $&inom_ua"
  let k = k + 1
end

* compare every output of every case at the end with its nominal
let smallest = vector(4)
let worst_ratio = vector(4)
let m = 0
foreach case fast slow late tog
  let low = 1
  let ratio_low = 10
  let k = 0
  foreach port isnk itail_pk ilim itail_vco imin iwlt
    meas tran iout avg i(v.x{$case}.vp_{$port}) from=$&t_final_cs to=$&t_stop_cs
    let iout_ua = 1e6 * iout
    let ratio = 0
    if nominal[k] gt 1e-12
      let ratio = iout / nominal[k]
    end
    echo "{$case}_{$port}_ua = $&iout_ua"
    echo "{$case}_{$port}_ratio = $&ratio"
    if iout lt low
      let low = iout
    end
    if ratio lt ratio_low
      let ratio_low = ratio
    end
    let k = k + 1
  end
  let smallest[m] = 1e6 * low
  let worst_ratio[m] = ratio_low
  let m = m + 1
end

* report the smallest output of each case and of all
let ibias_fast_ua = smallest[0]
let ibias_slow_ua = smallest[1]
let ibias_late_vdda_ua = smallest[2]
let ibias_toggle_ua = smallest[3]
let ibias_min_ua = minimum(smallest)
let ratio_min = minimum(worst_ratio)
echo "ibias_fast_ua = $&ibias_fast_ua"
echo "ibias_slow_ua = $&ibias_slow_ua"
echo "ibias_late_vdda_ua = $&ibias_late_vdda_ua"
echo "ibias_toggle_ua = $&ibias_toggle_ua"
echo "ratio_min = $&ratio_min"
echo "ibias_min_ua = $&ibias_min_ua (limit >= 1 uA)"
.endc
.end
