* kalagewatch gated leakage of the monitor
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
save i(vddm) i(vdda_ivs) v(xtop.hold)

* enable, run, then gate everything off and let it settle
alter @ven[pwl] = [ 0 0 10n 0 10.1n 1 200n 1 200.1n 0 ]
alter @vtest[pwl] = [ 0 0 1u 0 ]
tran 1n 3u
let i_gated = -i(vddm) - i(vdda_ivs)
meas tran i_leak avg i_gated from=2.5u to=3u
meas tran i_vddm avg i(vddm) from=2.5u to=3u
let leak_na = 1e9 * i_leak
let vddm_na = -1e9 * i_vddm
echo "leak_na = $&leak_na"
echo "vddm_leak_na = $&vddm_na"
.endc
.end
