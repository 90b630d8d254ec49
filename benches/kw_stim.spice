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
vd0 b_d0 0 pwl(0 {d_clear} {t_data} {d_clear} {t_data+tedge} {d_set})
vd1 b_d1 0 pwl(0 {d_clear} {t_data} {d_clear} {t_data+tedge} {d_set})
vd2 b_d2 0 pwl(0 {d_set} {t_data} {d_set} {t_data+tedge} {d_clear})
vd3 b_d3 0 pwl(0 {d_set} {t_data} {d_set} {t_data+tedge} {d_clear})
vd4 b_d4 0 pwl(0 {d_set} {t_data} {d_set} {t_data+tedge} {d_clear})
vd5 b_d5 0 pwl(0 {d_set} {t_data} {d_set} {t_data+tedge} {d_clear})
vd6 b_d6 0 pwl(0 {d_clear} {t_data} {d_clear} {t_data+tedge} {d_set})
vd7 b_d7 0 pwl(0 {d_clear} {t_data} {d_clear} {t_data+tedge} {d_set})
vd8 b_d8 0 pwl(0 {d_clear} {t_data} {d_clear} {t_data+tedge} {d_set})
vd9 b_d9 0 pwl(0 {d_set} {t_data} {d_set} {t_data+tedge} {d_clear})
vd10 b_d10 0 pwl(0 {d_clear} {t_data} {d_clear} {t_data+tedge} {d_set})
vd11 b_d11 0 pwl(0 {d_set} {t_data} {d_set} {t_data+tedge} {d_clear})
vd12 b_d12 0 pwl(0 {d_set} {t_data} {d_set} {t_data+tedge} {d_clear})
vd13 b_d13 0 pwl(0 {d_clear} {t_data} {d_clear} {t_data+tedge} {d_set})
vd14 b_d14 0 pwl(0 {d_set} {t_data} {d_set} {t_data+tedge} {d_clear})
vd15 b_d15 0 pwl(0 {d_clear} {t_data} {d_clear} {t_data+tedge} {d_set})

* kit buffers drive every pin
xbuf_en en b_en vddd 0 sg13g2_buf_1
xbuf_test test b_test vddd 0 sg13g2_buf_1
xbuf_pd_rst pd_rst b_pd_rst vddd 0 sg13g2_buf_1
xbuf_run run b_run vddd 0 sg13g2_buf_1
xbuf_pre_n pre_n b_pre_n vddd 0 sg13g2_buf_1
xbuf_we we b_we vddd 0 sg13g2_buf_1
xbuf_wli wli b_wli vddd 0 sg13g2_buf_1
xbuf_sae sae b_sae vddd 0 sg13g2_buf_1
xbuf_d0 d0 b_d0 vddd 0 sg13g2_buf_1
xbuf_d1 d1 b_d1 vddd 0 sg13g2_buf_1
xbuf_d2 d2 b_d2 vddd 0 sg13g2_buf_1
xbuf_d3 d3 b_d3 vddd 0 sg13g2_buf_1
xbuf_d4 d4 b_d4 vddd 0 sg13g2_buf_1
xbuf_d5 d5 b_d5 vddd 0 sg13g2_buf_1
xbuf_d6 d6 b_d6 vddd 0 sg13g2_buf_1
xbuf_d7 d7 b_d7 vddd 0 sg13g2_buf_1
xbuf_d8 d8 b_d8 vddd 0 sg13g2_buf_1
xbuf_d9 d9 b_d9 vddd 0 sg13g2_buf_1
xbuf_d10 d10 b_d10 vddd 0 sg13g2_buf_1
xbuf_d11 d11 b_d11 vddd 0 sg13g2_buf_1
xbuf_d12 d12 b_d12 vddd 0 sg13g2_buf_1
xbuf_d13 d13 b_d13 vddd 0 sg13g2_buf_1
xbuf_d14 d14 b_d14 vddd 0 sg13g2_buf_1
xbuf_d15 d15 b_d15 vddd 0 sg13g2_buf_1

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
