* kalagewatch gated leakage of the monitor
.include $ROOT/spice/kw_row16.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/kw_stim.spice

* window before the gate-off, settle and averaging spans
.param t_window_sim=200n t_settle=2m t_average=200u t_step_max=5u

* sequence times for the control script
.csparam vdd_cs={vdd}
.csparam t_start_cs={t_start}
.csparam t_run_cs={t_run}
.csparam t_edge_cs={tedge}
.csparam t_off_cs={t_win + t_window_sim}
.csparam t_end_cs={t_win + t_window_sim + t_settle}
.csparam t_average_cs={t_average}
.csparam t_step_max_cs={t_step_max}

* Connected as kw_top, with a zero-volt probe in every block's supply, in the row's rail and
* in IWLT, the reference that kw_bias sinks from the word-line driver on VDDA.
.subckt kw_top_probe EN TEST PD_RST RUN WLI PRE_N WE SAE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13
+ D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VCO_OUT VDDA VDDM VSS
xrow WLI TEST IWLT_WL PRE_N WE SAE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDA VDDAR_ROW VSS kw_row16
vrow VDDAR VDDAR_ROW 0
viwlt IWLT_WL IWLT 0

xhdr VDDA_HDR VSNS VDDAR TEST VSS kw_hdr
xivs VDDA_IVS VSNS VIV VZ ISNK EN VSS kw_ivs
xpkd VIV HOLD PD_RST ITAIL_PK ILIM EN VDDM_PKD VSS kw_pkd
xvco HOLD VZ ITAIL_VCO IMIN EN RUN VCO_OUT VDDM_VCO VSS kw_vco
xbias EN ISNK ITAIL_PK ILIM ITAIL_VCO IMIN IWLT VDDM_BIAS VSS kw_bias
vhdr VDDA VDDA_HDR 0
vivs VDDA VDDA_IVS 0
vpkd VDDM VDDM_PKD 0
vvco VDDM VDDM_VCO 0
vbias VDDM VDDM_BIAS 0

* estimated wires as in kw_monitor
xwvsns VSNS VSS cparasitic c=40f
xwviv VIV VSS cparasitic c=15f
xwvz VZ VSS cparasitic c=25f
xwhold HOLD VSS cparasitic c=15f
xwisnk ISNK VSS cparasitic c=20f
xwitpk ITAIL_PK VSS cparasitic c=20f
xwilim ILIM VSS cparasitic c=20f
xwitvco ITAIL_VCO VSS cparasitic c=20f
xwimin IMIN VSS cparasitic c=20f
xwiwlt IWLT VSS cparasitic c=40f
xwvco VCO_OUT VSS cparasitic c=10f
.ends kw_top_probe

xtop en test pd_rst run wli pre_n we sae d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vco_out vdda vddm 0 kw_top_probe

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(v.xtop.vrow) i(v.xtop.viwlt) i(v.xtop.vhdr) i(v.xtop.vivs) i(v.xtop.vpkd) i(v.xtop.vvco) i(v.xtop.vbias)
save v(xtop.hold) v(xtop.xvco.vddv) v(xtop.xbias.vddb)

* drop en and run after a short window
let t_on = t_start_cs + t_edge_cs
let t_run_on = t_run_cs + t_edge_cs
let t_off_end = t_off_cs + t_edge_cs
alter @ven[pwl] = [ 0 0 $&t_start_cs 0 $&t_on $&vdd_cs $&t_off_cs $&vdd_cs $&t_off_end 0 ]
alter @vrun[pwl] = [ 0 0 $&t_run_cs 0 $&t_run_on $&vdd_cs $&t_off_cs $&vdd_cs $&t_off_end 0 ]

* Let the step grow in the gated state. The gated rails inside the blocks discharge through
* nA, so the supply currents take hundreds of microseconds to reach their final value.
tran 1n $&t_end_cs 0 $&t_step_max_cs

* Name the blocks. Each current is taken at a block's supply pin, so the off current of a
* bias output shows at its consumer.
let i_ivs = i(v.xtop.vivs)
let i_iwlt = i(v.xtop.viwlt)
let i_pkd = i(v.xtop.vpkd)
let i_vco = i(v.xtop.vvco)
let i_bias = i(v.xtop.vbias)
let i_vdda = i_ivs + i_iwlt
let i_vddm = i_pkd + i_vco + i_bias
let i_total = i_vdda + i_vddm
let i_header = i(v.xtop.vhdr) - i(v.xtop.vrow)

* average the last span, and the span before it to show the drift
let t_a0 = t_end_cs - t_average_cs
let t_b0 = t_end_cs - 2 * t_average_cs
foreach part ivs iwlt pkd vco bias vdda vddm header
  meas tran p_last avg i_{$part} from=$&t_a0 to=$&t_end_cs
  let value_na = 1e9 * p_last
  echo "{$part}_na = $&value_na"
end
meas tran total_last avg i_total from=$&t_a0 to=$&t_end_cs
meas tran total_before avg i_total from=$&t_b0 to=$&t_a0
let leak_before_na = 1e9 * total_before
let leak_na = 1e9 * total_last
meas tran hold_end find v(xtop.hold) at=$&t_end_cs
echo "hold_end_v = $&hold_end"
echo "leak_before_na = $&leak_before_na"
echo "leak_na = $&leak_na (limit <= 50 nA, header and row excluded)"
.endc
.end
