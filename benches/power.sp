* kalagewatch monitor current during a measurement
.include $ROOT/spice/kw_row16.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/kw_stim.spice

* simulated window, and the product's window and close in clk cycles
.param t_window_sim=300n
.param window_cycles=2000 quiet_cycles=1 close_cycles=4 product_bias_cycles=50

* phase bounds and cycle counts for the control script
.csparam t_start_cs={t_start}
.csparam t_test_cs={t_test}
.csparam t_run_cs={t_run}
.csparam t_win_cs={t_win}
.csparam t_end_cs={t_win + t_window_sim}
.csparam n_bias={product_bias_cycles}
.csparam n_capture={rail_cycles + reset_cycles + gap_cycles + write_cycles + settle_cycles + quiet_cycles}
.csparam n_run={run_cycles}
.csparam n_window={window_cycles + close_cycles}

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

* one measurement of the sequence, with a short window
tran 1n $&t_end_cs 0 10n

* Sum the monitor's blocks. Row current reaches the rail through the header or through RS and
* the steering switch, so the row's own draw is taken off the sum of kw_hdr and kw_ivs.
* The logic and the kit buffers run on VDDD outside the monitor and are not counted.
let i_sense = i(v.xtop.vhdr) + i(v.xtop.vivs) - i(v.xtop.vrow)
let i_vdda = i_sense + i(v.xtop.viwlt)
let i_vddm = i(v.xtop.vpkd) + i(v.xtop.vvco) + i(v.xtop.vbias)
let i_monitor = i_vdda + i_vddm

* name the blocks
let i_iwlt = i(v.xtop.viwlt)
let i_pkd = i(v.xtop.vpkd)
let i_vco = i(v.xtop.vvco)
let i_bias = i(v.xtop.vbias)

* average each phase, then weight it by its length in the product
let n_total = n_bias + n_capture + n_run + n_window
echo "cycles_total = $&n_total"
let product = vector(8)
let k = 0
foreach part monitor vdda vddm sense iwlt pkd vco bias
  meas tran p_bias avg i_{$part} from=$&t_start_cs to=$&t_test_cs
  meas tran p_capture avg i_{$part} from=$&t_test_cs to=$&t_run_cs
  meas tran p_run avg i_{$part} from=$&t_run_cs to=$&t_win_cs
  meas tran p_window avg i_{$part} from=$&t_win_cs to=$&t_end_cs
  meas tran p_span avg i_{$part} from=$&t_start_cs to=$&t_end_cs
  let product[k] = (n_bias * p_bias + n_capture * p_capture + n_run * p_run + n_window * p_window) / n_total
  let bias_ua = 1e6 * p_bias
  let capture_ua = 1e6 * p_capture
  let run_ua = 1e6 * p_run
  let window_ua = 1e6 * p_window
  let span_ua = 1e6 * p_span
  let product_ua = 1e6 * product[k]
  echo "{$part}_bias_ua = $&bias_ua"
  echo "{$part}_capture_ua = $&capture_ua"
  echo "{$part}_run_ua = $&run_ua"
  echo "{$part}_window_ua = $&window_ua"
  echo "{$part}_span_ua = $&span_ua"
  echo "{$part}_product_ua = $&product_ua"
  if k eq 0
    let span_monitor_ua = span_ua
  end
  let k = k + 1
end

* The row reads the product-sequence average, because the 40 us window makes up 92 % of a
* measurement, while the simulated span gives the bias settle and the capture far more weight.
let idd_span_ua = span_monitor_ua
let vdda_avg_ua = 1e6 * product[1]
let vddm_avg_ua = 1e6 * product[2]
let idd_avg_ua = 1e6 * product[0]
echo "idd_span_ua = $&idd_span_ua"
echo "vdda_avg_ua = $&vdda_avg_ua"
echo "vddm_avg_ua = $&vddm_avg_ua"
echo "idd_avg_ua = $&idd_avg_ua (limit <= 400 uA)"
.endc
.end
