* kalagewatch monitor current during a measurement
.include $ROOT/spice/kw_row16.spice
.include $ROOT/benches/kw_split.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/kw_stim.spice

xtop en test pd_rst run wli pre_n we sae d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vco_out vdda vddm 0 vdda_hdr vdda_ivs kw_top_split
vdda_hdr vdda_hdr 0 {vdda}
vdda_ivs vdda_ivs 0 {vdda}

.control
set num_threads=1
save i(vddm) i(vdda_hdr) i(vdda_ivs) i(v.xtop.vprobe) v(vco_out)

* one measurement: enable at 10 ns, 30 periods counted from 370 ns
tran 0.5n 800n
let i_monitor = -i(vddm) - i(vdda_hdr) - i(vdda_ivs) + i(v.xtop.vprobe)
meas tran i_avg avg i_monitor from=10n to=800n
meas tran i_vddm avg i(vddm) from=10n to=800n
meas tran i_row avg i(v.xtop.vprobe) from=10n to=800n
let idd_avg_ua = 1e6 * i_avg
let vddm_ua = -1e6 * i_vddm
let row_ua = 1e6 * i_row
echo "idd_avg_ua = $&idd_avg_ua"
echo "vddm_avg_ua = $&vddm_ua"
echo "row_avg_ua = $&row_ua"
.endc
.end
