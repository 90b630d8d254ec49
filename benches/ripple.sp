* kalagewatch ripple on the monitor supply
.include $ROOT/spice/kw_row16.spice
.include $ROOT/spice/kw_monitor.spice
.include $ROOT/spice/kw_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/kw_stim.spice

xtop en test pd_rst run wli pre_n we sae d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vco_out vdda vddm 0 kw_top

.control
set num_threads=1
option method=gear
save v(vco_out) v(vddm) v(xtop.xmon.hold)

* drawn values of the stressed pull-ups
let drawn = vector(16)
foreach c 1 3 4 6 9 11 12 14
  let drawn[$c] = @n.xtop.xrow.xc{$c}.xpul.nsg13_lv_pmos[delvto]
end
foreach c 0 2 5 7 8 10 13 15
  let drawn[$c] = @n.xtop.xrow.xc{$c}.xpur.nsg13_lv_pmos[delvto]
end

* quiet supply, no shift; find when the peak is captured
tran 0.5n 1.4u
meas tran hold_final find v(xtop.xmon.hold) at=360n
let hold_cap = 0.99 * hold_final
meas tran t_cap when v(xtop.xmon.hold)=hold_cap rise=1 from=230n
echo "t_cap_ns = $&t_cap"
wrdata quiet.txt v(vco_out)
let phase0 = -360 * 10e6 * t_cap
let phase90 = phase0 + 90
set phase0 = "$&phase0"
set phase90 = "$&phase90"
echo "vh_v = $&hold_final"
destroy all

* 20 mV at 10 MHz on VDDM, at zero and at the crest when the peak is captured
alter @vripple[sin] = [ 0 0.02 10meg 0 0 $phase0 ]
tran 0.5n 1.4u
wrdata ripple0.txt v(vco_out)
destroy all
alter @vripple[sin] = [ 0 0.02 10meg 0 0 $phase90 ]
tran 0.5n 1.4u
wrdata ripple90.txt v(vco_out)
destroy all

* quiet supply, 5 mV shift
alter @vripple[sin] = [ 0 0 10meg 0 0 0 ]
foreach c 1 3 4 6 9 11 12 14
  let aged = drawn[$c] + 0.005
  alter @n.xtop.xrow.xc{$c}.xpul.nsg13_lv_pmos[delvto] = aged
end
foreach c 0 2 5 7 8 10 13 15
  let aged = drawn[$c] + 0.005
  alter @n.xtop.xrow.xc{$c}.xpur.nsg13_lv_pmos[delvto] = aged
end
tran 0.5n 1.4u
wrdata shift5.txt v(vco_out)
let vdd_now = v(vddm)[0]
echo "vddm_v = $&vdd_now"
echo "ripple_runs = 4"
.endc
.end
