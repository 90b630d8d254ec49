Memory row block bench

* sequence of kw_ctrl at a 50 MHz clk, as in benches/kw_stim.spice
.param tclk=20n t_start=40n
.param t_pw=5n t_data=30n
.param bias_cycles=50 rail_cycles=10 reset_cycles=3 gap_cycles=2
.param write_cycles=75 settle_cycles=5
.param t_test={t_start + bias_cycles*tclk}
.param t_twr={t_test + (rail_cycles + reset_cycles + gap_cycles)*tclk}
.param t_twr_end={t_twr + write_cycles*tclk}
.param t_quiet={t_twr_end + settle_cycles*tclk}
.param t_rd=25n t_rb={t_quiet + 20n}
.param tedge=0.1n

* times for the control script
.csparam t_twr_cs={t_twr}
.csparam t_twr_end_cs={t_twr_end}
.csparam t_rd_cs={t_rd}
.csparam t_rb_cs={t_rb}
.csparam t_stop_cs={t_rb + 6n}

* supplies
vdda vdda 0 {vdda}
vddm vddm 0 {vdd}

* rail feed: a copy of kw_ivs's RS and the real header, so V(RS) follows the res corner
vsense vdda feed 0
xrs feed vsns 0 rsil w=4e-6 l=113.28u m=1 b=0
xhdr vdda vsns vddar test 0 kw_hdr

* word-line ramp bias sunk by kw_bias, whose other outputs sink from VDDM
xbias en isnk itail_pk ilim itail_vco imin iwlt vddm 0 kw_bias
visnk vddm isnk 0
vitail_pk vddm itail_pk 0
vilim vddm ilim 0
vitail_vco vddm itail_vco 0
vimin vddm imin 0
xwiwlt iwlt 0 cparasitic c=40f

* row under test
.include $ROOT/spice/kw_row16.spice
xrow wli test iwlt pre_n we sae d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vddar 0 kw_row16

* output loads
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f

* control pins at the VDDM level of the channel's buffers, through 1 kohm
* A normal write and read of P come first, then the test write of ~P on twr with the word
* line held until twr falls, and a read of ~P once test has fallen.
ven en_s 0 pwl(0 0 {t_start} 0 {t_start+tedge} {vdd})
vtest test_s 0 pwl(0 0 {t_test} 0 {t_test+tedge} {vdd} {t_quiet} {vdd} {t_quiet+tedge} 0)
vpre_n pre_n_s 0 pwl(0 0 {t_pw} 0 {t_pw+tedge} {vdd} {t_pw+16n} {vdd} {t_pw+16n+tedge} 0
+ {t_rd-1n} 0 {t_rd-1n+tedge} {vdd} {t_rd+3.5n} {vdd} {t_rd+3.5n+tedge} 0
+ {t_twr} 0 {t_twr+tedge} {vdd} {t_twr_end+6n} {vdd} {t_twr_end+6n+tedge} 0
+ {t_rb-1n} 0 {t_rb-1n+tedge} {vdd} {t_rb+3.5n} {vdd} {t_rb+3.5n+tedge} 0)
vwe we_s 0 pwl(0 0 {t_pw+2n} 0 {t_pw+2n+tedge} {vdd} {t_pw+15n} {vdd} {t_pw+15n+tedge} 0
+ {t_twr+2n} 0 {t_twr+2n+tedge} {vdd} {t_twr_end+5n} {vdd} {t_twr_end+5n+tedge} 0)
vwli wli_s 0 pwl(0 0 {t_pw+5n} 0 {t_pw+5n+tedge} {vdd} {t_pw+13n} {vdd} {t_pw+13n+tedge} 0
+ {t_rd-0.8n} 0 {t_rd-0.8n+tedge} {vdd} {t_rd+0.7n} {vdd} {t_rd+0.7n+tedge} 0
+ {t_twr+5n} 0 {t_twr+5n+tedge} {vdd} {t_twr_end} {vdd} {t_twr_end+tedge} 0
+ {t_rb-0.8n} 0 {t_rb-0.8n+tedge} {vdd} {t_rb+0.7n} {vdd} {t_rb+0.7n+tedge} 0)
vsae sae_s 0 pwl(0 0 {t_rd+0.2n} 0 {t_rd+0.2n+tedge} {vdd} {t_rd+2.3n} {vdd} {t_rd+2.3n+tedge} 0
+ {t_rb+0.2n} 0 {t_rb+0.2n+tedge} {vdd} {t_rb+2.3n} {vdd} {t_rb+2.3n+tedge} 0)
ren en_s en 1k
rtest test_s test 1k
rpre_n pre_n_s pre_n 1k
rwe we_s we 1k
rwli wli_s wli 1k
rsae sae_s sae 1k

* data pins, P = 0x5A3C, then ~P from t_data
vd0 d0_s 0 pwl(0 0 {t_data} 0 {t_data+tedge} {vdd})
rd0 d0_s d0 1k
vd1 d1_s 0 pwl(0 0 {t_data} 0 {t_data+tedge} {vdd})
rd1 d1_s d1 1k
vd2 d2_s 0 pwl(0 {vdd} {t_data} {vdd} {t_data+tedge} 0)
rd2 d2_s d2 1k
vd3 d3_s 0 pwl(0 {vdd} {t_data} {vdd} {t_data+tedge} 0)
rd3 d3_s d3 1k
vd4 d4_s 0 pwl(0 {vdd} {t_data} {vdd} {t_data+tedge} 0)
rd4 d4_s d4 1k
vd5 d5_s 0 pwl(0 {vdd} {t_data} {vdd} {t_data+tedge} 0)
rd5 d5_s d5 1k
vd6 d6_s 0 pwl(0 0 {t_data} 0 {t_data+tedge} {vdd})
rd6 d6_s d6 1k
vd7 d7_s 0 pwl(0 0 {t_data} 0 {t_data+tedge} {vdd})
rd7 d7_s d7 1k
vd8 d8_s 0 pwl(0 0 {t_data} 0 {t_data+tedge} {vdd})
rd8 d8_s d8 1k
vd9 d9_s 0 pwl(0 {vdd} {t_data} {vdd} {t_data+tedge} 0)
rd9 d9_s d9 1k
vd10 d10_s 0 pwl(0 0 {t_data} 0 {t_data+tedge} {vdd})
rd10 d10_s d10 1k
vd11 d11_s 0 pwl(0 {vdd} {t_data} {vdd} {t_data+tedge} 0)
rd11 d11_s d11 1k
vd12 d12_s 0 pwl(0 {vdd} {t_data} {vdd} {t_data+tedge} 0)
rd12 d12_s d12 1k
vd13 d13_s 0 pwl(0 0 {t_data} 0 {t_data+tedge} {vdd})
rd13 d13_s d13 1k
vd14 d14_s 0 pwl(0 {vdd} {t_data} {vdd} {t_data+tedge} 0)
rd14 d14_s d14 1k
vd15 d15_s 0 pwl(0 0 {t_data} 0 {t_data+tedge} {vdd})
rd15 d15_s d15 1k

* start every cell holding ~P, so that the normal write of P flips it
.ic v(xrow.xc0.q)={vdda} v(xrow.xc0.qb)=0
.ic v(xrow.xc1.q)={vdda} v(xrow.xc1.qb)=0
.ic v(xrow.xc2.q)=0 v(xrow.xc2.qb)={vdda}
.ic v(xrow.xc3.q)=0 v(xrow.xc3.qb)={vdda}
.ic v(xrow.xc4.q)=0 v(xrow.xc4.qb)={vdda}
.ic v(xrow.xc5.q)=0 v(xrow.xc5.qb)={vdda}
.ic v(xrow.xc6.q)={vdda} v(xrow.xc6.qb)=0
.ic v(xrow.xc7.q)={vdda} v(xrow.xc7.qb)=0
.ic v(xrow.xc8.q)={vdda} v(xrow.xc8.qb)=0
.ic v(xrow.xc9.q)=0 v(xrow.xc9.qb)={vdda}
.ic v(xrow.xc10.q)={vdda} v(xrow.xc10.qb)=0
.ic v(xrow.xc11.q)=0 v(xrow.xc11.qb)={vdda}
.ic v(xrow.xc12.q)=0 v(xrow.xc12.qb)={vdda}
.ic v(xrow.xc13.q)={vdda} v(xrow.xc13.qb)=0
.ic v(xrow.xc14.q)=0 v(xrow.xc14.qb)={vdda}
.ic v(xrow.xc15.q)={vdda} v(xrow.xc15.qb)=0

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vsense) v(vdda) v(vsns) v(xrow.wl) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ v(xrow.xc0.q) v(xrow.xc1.q) v(xrow.xc2.q) v(xrow.xc3.q) v(xrow.xc4.q) v(xrow.xc5.q) v(xrow.xc6.q) v(xrow.xc7.q) v(xrow.xc8.q) v(xrow.xc9.q) v(xrow.xc10.q) v(xrow.xc11.q) v(xrow.xc12.q) v(xrow.xc13.q) v(xrow.xc14.q) v(xrow.xc15.q)

* read the drawn threshold offsets of the stressed pull-ups of P = 0x5A3C
compose pbits values 0 0 1 1 1 1 0 0 0 1 0 1 1 0 1 0
let drawn = vector(16)
foreach c 2 3 4 5 9 11 12 14
  let drawn[$c] = @n.xrow.xc{$c}.xpul.nsg13_lv_pmos[delvto]
end
foreach c 0 1 6 7 8 10 13 15
  let drawn[$c] = @n.xrow.xc{$c}.xpur.nsg13_lv_pmos[delvto]
end

* run the sequence at each uniform shift
compose shifts values 0 10 20 50
let ipk_all = vector(4)
let vrs_all = vector(4)
foreach run 0 1 2 3
  let mv = shifts[$run]
  foreach c 2 3 4 5 9 11 12 14
    let aged = drawn[$c] + mv / 1000
    alter @n.xrow.xc{$c}.xpul.nsg13_lv_pmos[delvto] = aged
  end
  foreach c 0 1 6 7 8 10 13 15
    let aged = drawn[$c] + mv / 1000
    alter @n.xrow.xc{$c}.xpur.nsg13_lv_pmos[delvto] = aged
  end
  echo "run with shift $&mv mV"
  tran 1n $&t_stop_cs
  let vh = v(vdda)[0] / 2
  let t_flip = t_twr_end_cs - 1e-9
  let t_read = t_rd_cs + 2.2e-9
  let t_back = t_rb_cs + 2.2e-9

  * fail the run if a cell did not take ~P in the test write or read it back
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let qc = -10
    let qb = -10
    meas tran qc find v(xrow.xc{$c}.q) at=$&t_flip
    meas tran qb find v(q{$c}) at=$&t_back
    if qc lt -5 or qb lt -5
      echo "error: cell $c not sampled"
      quit 1
    end
    let want = 1 - const.pbits[$c]
    if (qc gt vh) ne want
      echo "error: cell $c did not flip in the test write at shift $&mv mV"
      quit 1
    end
    if (qb gt vh) ne want
      echo "error: cell $c read back wrong after the test write at shift $&mv mV"
      quit 1
    end
  end

  * time the last flip after twr
  let last = 0
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let tf = -1
    meas tran tf when v(xrow.xc{$c}.q)=$&vh cross=1 td=$&t_twr_cs
    if tf lt 0
      echo "error: flip of cell $c not timed"
      quit 1
    end
    if tf gt last
      let last = tf
    end
  end
  set flip_now = "$&last"

  * peak row current and V(RS) in the test write
  let vrs = v(vdda) - v(vsns)
  let ipk = -1
  let vrspk = -1
  meas tran ipk max i(vsense) from=$&t_twr_cs to=$&t_twr_end_cs
  meas tran vrspk max vrs from=$&t_twr_cs to=$&t_twr_end_cs
  if ipk le 0 or vrspk le 0
    echo "error: peak current or V(RS) not measured"
    quit 1
  end
  set ipk_now = "$&ipk"
  set vrs_now = "$&vrspk"

  if $run = 0
    * the normal write and read of P
    let f10 = -1
    let f90 = -1
    let v10 = v(vdda)[0] * 0.1
    let v90 = v(vdda)[0] * 0.9
    meas tran f10 when v(xrow.wl)=$&v10 rise=1
    meas tran f90 when v(xrow.wl)=$&v90 rise=1
    if f10 lt 0 or f90 lt 0 or f90 gt t_rd_cs
      echo "error: normal word line did not rise"
      quit 1
    end
    set wlfast_now = "$&f90"
    set wlfast_from = "$&f10"
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let qr = -10
      meas tran qr find v(q{$c}) at=$&t_read
      if qr lt -5
        echo "error: output $c not sampled"
        quit 1
      end
      if (qr gt vh) ne const.pbits[$c]
        echo "error: cell $c read back wrong after the normal write of P"
        quit 1
      end
    end

    * test-mode word-line ramp from 10 to 50 % of VDDA
    let r10 = -1
    let r50 = -1
    meas tran r10 when v(xrow.wl)=$&v10 rise=1 td=$&t_twr_cs
    meas tran r50 when v(xrow.wl)=$&vh rise=1 td=$&t_twr_cs
    if r10 lt 0 or r50 lt 0
      echo "error: test-mode word line never reached half of VDDA"
      quit 1
    end
    let rate = 0.4 * v(vdda)[0] / (r50 - r10) * 1e-6
    set ramp_now = "$&rate"
  end
  destroy all

  * keep this run's figures until every run has passed
  let ipk_all[$run] = $ipk_now
  let vrs_all[$run] = $vrs_now
  if $run = 0
    let flip_us = ($flip_now - t_twr_cs) * 1e6
    let write_us = (t_twr_end_cs - t_twr_cs) * 1e6
    let wl_fast_ps = ($wlfast_now - $wlfast_from) * 1e12
    let ramp_v_per_us = $ramp_now
  end
end

* print the figures beside what each checks
let ipk_ua = ipk_all[0] * 1e6
let vrs_pk_mv = vrs_all[0] * 1e3
echo "wl_rise_fast_ps = $&wl_fast_ps"
echo "wl_ramp_v_per_us = $&ramp_v_per_us"
echo "flip_last_us = $&flip_us"
echo "  the last cell flips $&flip_us us after twr rises, inside the $&write_us us test write"
echo "ipk_ua = $&ipk_ua"
if ipk_ua le 550
  echo "  peak row current within the 550 uA over which blk_ivs steps kw_ivs"
else
  echo "  peak row current above the 550 uA over which blk_ivs steps kw_ivs"
end
echo "vrs_pk_mv = $&vrs_pk_mv"
if vrs_pk_mv le 110
  echo "  peak V(RS) within its level of 110 mV, where G x V(RS) stays within 0.2 V"
else
  echo "  peak V(RS) above its level of 110 mV, where G x V(RS) stays within 0.2 V"
end
foreach k 0 1 2 3
  let shift = shifts[$k]
  let ipku = ipk_all[$k] * 1e6
  let vrsm = vrs_all[$k] * 1e3
  echo "ipk_ua_$&shift = $&ipku"
  echo "vrs_pk_mv_$&shift = $&vrsm"
end
let slope = (1 - ipk_all[1] / ipk_all[0]) * 100
echo "slope_pct_per10mv = $&slope"
.endc
.end
