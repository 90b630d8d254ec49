Memory row block bench

* supplies and rail feed
* rfeed stands in for RS and the steering switch
vvdda vdda 0 {vdda}
vsense vdda feed 0
rfeed feed vddar 220
cdec vddar 0 2p

* word-line ramp bias, sunk as kw_bias does
iwlt iwlt 0 10u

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

* control pins, 1 kohm drivers with 80 ps edges
vpre_n pre_n_s 0 pwl(0 0 1.0n 0 1.08n {vdda} 4.5n {vdda} 4.58n 0 6.0n 0 6.08n {vdda} 9.5n {vdda} 9.58n 0 11.0n 0 11.08n {vdda} 74.0n {vdda} 74.08n 0 77.0n 0 77.08n {vdda} 80.5n {vdda} 80.58n 0)
rpre_n pre_n_s pre_n 1k
vwe we_s 0 pwl(0 0 1.2n 0 1.28n {vdda} 4.2n {vdda} 4.28n 0 11.0n 0 11.08n {vdda} 73.0n {vdda} 73.08n 0)
rwe we_s we 1k
vwli wli_s 0 pwl(0 0 1.5n 0 1.58n {vdda} 3.5n {vdda} 3.58n 0 6.2n 0 6.28n {vdda} 7.7n {vdda} 7.78n 0 12.0n 0 12.08n {vdda} 72.0n {vdda} 72.08n 0 77.2n 0 77.28n {vdda} 78.7n {vdda} 78.78n 0)
rwli wli_s wli 1k
vsae sae_s 0 pwl(0 0 7.2n 0 7.28n {vdda} 9.3n {vdda} 9.38n 0 78.2n 0 78.28n {vdda} 80.3n {vdda} 80.38n 0)
rsae sae_s sae 1k
vtest test_s 0 pwl(0 0 10.0n 0 10.08n {vdda} 73.5n {vdda} 73.58n 0)
rtest test_s test 1k

* data pins, P = 0x5A5A then ~P from 10 ns
vd0 d0_s 0 pwl(0 0 10.0n 0 10.08n {vdda})
rd0 d0_s d0 1k
vd1 d1_s 0 pwl(0 {vdda} 10.0n {vdda} 10.08n 0)
rd1 d1_s d1 1k
vd2 d2_s 0 pwl(0 0 10.0n 0 10.08n {vdda})
rd2 d2_s d2 1k
vd3 d3_s 0 pwl(0 {vdda} 10.0n {vdda} 10.08n 0)
rd3 d3_s d3 1k
vd4 d4_s 0 pwl(0 {vdda} 10.0n {vdda} 10.08n 0)
rd4 d4_s d4 1k
vd5 d5_s 0 pwl(0 0 10.0n 0 10.08n {vdda})
rd5 d5_s d5 1k
vd6 d6_s 0 pwl(0 {vdda} 10.0n {vdda} 10.08n 0)
rd6 d6_s d6 1k
vd7 d7_s 0 pwl(0 0 10.0n 0 10.08n {vdda})
rd7 d7_s d7 1k
vd8 d8_s 0 pwl(0 0 10.0n 0 10.08n {vdda})
rd8 d8_s d8 1k
vd9 d9_s 0 pwl(0 {vdda} 10.0n {vdda} 10.08n 0)
rd9 d9_s d9 1k
vd10 d10_s 0 pwl(0 0 10.0n 0 10.08n {vdda})
rd10 d10_s d10 1k
vd11 d11_s 0 pwl(0 {vdda} 10.0n {vdda} 10.08n 0)
rd11 d11_s d11 1k
vd12 d12_s 0 pwl(0 {vdda} 10.0n {vdda} 10.08n 0)
rd12 d12_s d12 1k
vd13 d13_s 0 pwl(0 0 10.0n 0 10.08n {vdda})
rd13 d13_s d13 1k
vd14 d14_s 0 pwl(0 {vdda} 10.0n {vdda} 10.08n 0)
rd14 d14_s d14 1k
vd15 d15_s 0 pwl(0 0 10.0n 0 10.08n {vdda})
rd15 d15_s d15 1k

* start every cell holding ~P so that the first write of P flips it
.ic v(xrow.xc0.q)={vdda} v(xrow.xc0.qb)=0
.ic v(xrow.xc1.q)=0 v(xrow.xc1.qb)={vdda}
.ic v(xrow.xc2.q)={vdda} v(xrow.xc2.qb)=0
.ic v(xrow.xc3.q)=0 v(xrow.xc3.qb)={vdda}
.ic v(xrow.xc4.q)=0 v(xrow.xc4.qb)={vdda}
.ic v(xrow.xc5.q)={vdda} v(xrow.xc5.qb)=0
.ic v(xrow.xc6.q)=0 v(xrow.xc6.qb)={vdda}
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
save i(vsense) v(vdda) v(xrow.wl) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

* held pattern and its stressed pull-ups
compose pbits values 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0
set stressed = ( @n.xrow.xc0.xpur.nsg13_lv_pmos[delvto] @n.xrow.xc1.xpul.nsg13_lv_pmos[delvto] @n.xrow.xc2.xpur.nsg13_lv_pmos[delvto] @n.xrow.xc3.xpul.nsg13_lv_pmos[delvto] @n.xrow.xc4.xpul.nsg13_lv_pmos[delvto] @n.xrow.xc5.xpur.nsg13_lv_pmos[delvto] @n.xrow.xc6.xpul.nsg13_lv_pmos[delvto] @n.xrow.xc7.xpur.nsg13_lv_pmos[delvto] @n.xrow.xc8.xpur.nsg13_lv_pmos[delvto] @n.xrow.xc9.xpul.nsg13_lv_pmos[delvto] @n.xrow.xc10.xpur.nsg13_lv_pmos[delvto] @n.xrow.xc11.xpul.nsg13_lv_pmos[delvto] @n.xrow.xc12.xpul.nsg13_lv_pmos[delvto] @n.xrow.xc13.xpur.nsg13_lv_pmos[delvto] @n.xrow.xc14.xpul.nsg13_lv_pmos[delvto] @n.xrow.xc15.xpur.nsg13_lv_pmos[delvto] )

* read the drawn threshold offsets
let d0 = vector(16)
let k = 0
foreach c $stressed
  let d0[k] = $c
  let k = k + 1
end

* run the sequence at each uniform shift
let run = 0
foreach mv 0 10 20 50
  let k = 0
  foreach c $stressed
    let dv = const.d0[k] + $mv / 1000
    alter $c = $&dv
    let k = k + 1
  end
  echo "run with shift $mv mV"
  tran 10p 81n

  let vh = v(vdda)[0] / 2
  let v10 = v(vdda)[0] * 0.1
  let v90 = v(vdda)[0] * 0.9
  let ipk = -1
  let t10 = -1
  let t90 = -1
  meas tran ipk max i(vsense) from=12n to=72n
  meas tran t10 when v(xrow.wl)=$&v10 rise=1 td=12n
  meas tran t90 when v(xrow.wl)=$&v90 rise=1 td=12n
  if ipk lt 0
    echo "error: peak current not measured"
    quit 1
  end
  if run = 0
    set ipk0 = "$&ipk"
    if t10 lt 0 or t90 lt 0
      echo "error: word line never reached 90 % in the test write"
      quit 1
    end
    let ramp = (t90 - t10) * 1e9
    echo "ramp_ns = $&ramp"

    * time the normal word-line rise
    let f10 = -1
    let f90 = -1
    meas tran f10 when v(xrow.wl)=$&v10 rise=1
    meas tran f90 when v(xrow.wl)=$&v90 rise=1
    if f10 lt 0 or f90 lt 0 or f90 gt 4e-9
      echo "error: normal word line did not rise"
      quit 1
    end
    let wlfast = (f90 - f10) * 1e12
    echo "wl_rise_fast_ps = $&wlfast"

    * count wrong bits after the fast write of P and after the test write of ~P
    let errfast = 0
    let errtest = 0
    let i = 0
    while i lt 16
      let qf = -10
      let qt = -10
      meas tran qf find v(q$&i) at=9.2n
      meas tran qt find v(q$&i) at=80.2n
      if qf lt -5 or qt lt -5
        echo "error: output $&i not sampled"
        quit 1
      end
      let bf = qf gt vh
      let bt = qt gt vh
      let errfast = errfast + abs(bf - const.pbits[i])
      let errtest = errtest + abs(bt - (1 - const.pbits[i]))
      let i = i + 1
    end
    echo "read_errors_fast = $&errfast"
    echo "read_errors = $&errtest"
  end
  let ipku = ipk * 1e6
  echo "ipk_ua_$mv = $&ipku"
  if run = 0
    echo "ipk_ua = $&ipku"
  end
  if run = 1
    let slope = (1 - ipk / $ipk0) * 100
    echo "slope_pct_per10mv = $&slope"
  end
  let run = run + 1
end
.endc
.end
