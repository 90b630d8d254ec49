* kalagewatch channel stimulus, timed as kw_ctrl sequences a measurement

* sequence at a 50 MHz clk, in clk cycles as kw_ctrl counts them (its default BIAS_CYCLES)
.param tclk=20n t_start=40n
.param t_pw=5n t_data=30n
.param bias_cycles=50 rail_cycles=10 reset_cycles=3 gap_cycles=2
.param write_cycles=75 settle_cycles=5 run_cycles=1
.param t_test={t_start + bias_cycles*tclk}
.param t_rst={t_test + rail_cycles*tclk}
.param t_rst_end={t_rst + reset_cycles*tclk}
.param t_twr={t_rst_end + gap_cycles*tclk}
.param t_twr_end={t_twr + write_cycles*tclk}
.param t_quiet={t_twr_end + settle_cycles*tclk}
.param t_run={t_quiet + tclk}
.param t_win={t_run + run_cycles*tclk}
.param tedge=0.1n

* sequence times and supplies for the control scripts
.csparam t_twr_cs={t_twr}
.csparam t_twr_end_cs={t_twr_end}
.csparam t_win_cs={t_win}
.csparam vdd_cs={vdd}
.csparam vdda_cs={vdda}

* supplies
vdda vdda 0 {vdda}
vddm vddm_dc 0 {vdd}
vripple vddm vddm_dc sin(0 0 10meg 0 0 0)
vddd vddd 0 {vdd}

* counter input load
cvco_load vco_out 0 10f

* sequencer outputs at the buffer inputs
ven b_en 0 pwl(0 0 {t_start} 0 {t_start+tedge} {vdd})
vtest b_test 0 pwl(0 0 {t_test} 0 {t_test+tedge} {vdd} {t_quiet} {vdd} {t_quiet+tedge} 0)
vpdrst b_pd_rst 0 pwl(0 0 {t_rst} 0 {t_rst+tedge} {vdd} {t_rst_end} {vdd} {t_rst_end+tedge} 0)
vrun b_run 0 pwl(0 0 {t_run} 0 {t_run+tedge} {vdd})

* row controller: a normal write of P first, so every run starts from the same row whatever
* the operating point found, then the test write of ~P on twr, word line held until twr falls
vpren b_pre_n 0 pwl(0 0 {t_pw} 0 {t_pw+tedge} {vdd} {t_pw+16n} {vdd} {t_pw+16n+tedge} 0
+ {t_twr} 0 {t_twr+tedge} {vdd} {t_twr_end+6n} {vdd} {t_twr_end+6n+tedge} 0)
vwe b_we 0 pwl(0 0 {t_pw+2n} 0 {t_pw+2n+tedge} {vdd} {t_pw+15n} {vdd} {t_pw+15n+tedge} 0
+ {t_twr+2n} 0 {t_twr+2n+tedge} {vdd} {t_twr_end+5n} {vdd} {t_twr_end+5n+tedge} 0)
vwli b_wli 0 pwl(0 0 {t_pw+5n} 0 {t_pw+5n+tedge} {vdd} {t_pw+13n} {vdd} {t_pw+13n+tedge} 0
+ {t_twr+5n} 0 {t_twr+5n+tedge} {vdd} {t_twr_end} {vdd} {t_twr_end+tedge} 0)
vsae b_sae 0 0

* P = 0x5A3C on the data pins for the first write, then its complement; held_inverse=1 swaps
* the two, so the row holds ~P = 0xA5C3 and the test write writes P
.param held_inverse=0
.param d_set={vdd*(1-held_inverse)} d_clear={vdd*held_inverse}
.csparam held_inverse_cs={held_inverse}

* The data pins hold still from t_data to the end of the run, so one kit buffer drives the
* eight pins of each level of P, each through its wire
vd_one b_d_one 0 pwl(0 {d_set} {t_data} {d_set} {t_data+tedge} {d_clear})
vd_zero b_d_zero 0 pwl(0 {d_clear} {t_data} {d_clear} {t_data+tedge} {d_set})
xbuf_d_one d_one b_d_one vddd 0 sg13g2_buf_1
xbuf_d_zero d_zero b_d_zero vddd 0 sg13g2_buf_1
rwire_d0 d0 d_zero 1
rwire_d1 d1 d_zero 1
rwire_d2 d2 d_one 1
rwire_d3 d3 d_one 1
rwire_d4 d4 d_one 1
rwire_d5 d5 d_one 1
rwire_d6 d6 d_zero 1
rwire_d7 d7 d_zero 1
rwire_d8 d8 d_zero 1
rwire_d9 d9 d_one 1
rwire_d10 d10 d_zero 1
rwire_d11 d11 d_one 1
rwire_d12 d12 d_one 1
rwire_d13 d13 d_zero 1
rwire_d14 d14 d_one 1
rwire_d15 d15 d_zero 1

* kit buffers drive the control pins
xbuf_en en b_en vddd 0 sg13g2_buf_1
xbuf_test test b_test vddd 0 sg13g2_buf_1
xbuf_pd_rst pd_rst b_pd_rst vddd 0 sg13g2_buf_1
xbuf_run run b_run vddd 0 sg13g2_buf_1
xbuf_pre_n pre_n b_pre_n vddd 0 sg13g2_buf_1
xbuf_we we b_we vddd 0 sg13g2_buf_1
xbuf_wli wli b_wli vddd 0 sg13g2_buf_1
xbuf_sae sae b_sae vddd 0 sg13g2_buf_1

* cells hold P, or ~P with held_inverse=1
.param q_set={vdda*(1-held_inverse)} q_clear={vdda*held_inverse}
.ic v(xtop.xrow.xc0.q)={q_clear} v(xtop.xrow.xc0.qb)={q_set}
.ic v(xtop.xrow.xc1.q)={q_clear} v(xtop.xrow.xc1.qb)={q_set}
.ic v(xtop.xrow.xc2.q)={q_set} v(xtop.xrow.xc2.qb)={q_clear}
.ic v(xtop.xrow.xc3.q)={q_set} v(xtop.xrow.xc3.qb)={q_clear}
.ic v(xtop.xrow.xc4.q)={q_set} v(xtop.xrow.xc4.qb)={q_clear}
.ic v(xtop.xrow.xc5.q)={q_set} v(xtop.xrow.xc5.qb)={q_clear}
.ic v(xtop.xrow.xc6.q)={q_clear} v(xtop.xrow.xc6.qb)={q_set}
.ic v(xtop.xrow.xc7.q)={q_clear} v(xtop.xrow.xc7.qb)={q_set}
.ic v(xtop.xrow.xc8.q)={q_clear} v(xtop.xrow.xc8.qb)={q_set}
.ic v(xtop.xrow.xc9.q)={q_set} v(xtop.xrow.xc9.qb)={q_clear}
.ic v(xtop.xrow.xc10.q)={q_clear} v(xtop.xrow.xc10.qb)={q_set}
.ic v(xtop.xrow.xc11.q)={q_set} v(xtop.xrow.xc11.qb)={q_clear}
.ic v(xtop.xrow.xc12.q)={q_set} v(xtop.xrow.xc12.qb)={q_clear}
.ic v(xtop.xrow.xc13.q)={q_clear} v(xtop.xrow.xc13.qb)={q_set}
.ic v(xtop.xrow.xc14.q)={q_set} v(xtop.xrow.xc14.qb)={q_clear}
.ic v(xtop.xrow.xc15.q)={q_clear} v(xtop.xrow.xc15.qb)={q_set}
