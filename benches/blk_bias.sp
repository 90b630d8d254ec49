kw_bias block testbench

* supply and enable
vdd vddm 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 1u 0 1.1u {vdd} 30u {vdd} 30.1u 0)
ren en_src en 1k

* each port loaded as a consumer loads it: a pMOS diode to the supply, gated off with EN low
vload vddl 0 pwl(0 0 1u {vdd})
.subckt load port en vddl
vmeter diode port 0
xdiode diode gate vddl vddl sg13_lv_pmos w=2u l=2u ng=1 m=1
xgate gate en vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
rtie diode gate 1
.ends
xlsnk isnk en vddl load
xltailpk itail_pk en vddl load
xllim ilim en vddl load
xltailvco itail_vco en vddl load
xlmin imin en vddl load
xlwlt iwlt en vddl load

xdut en isnk itail_pk ilim itail_vco imin iwlt vddm 0 kw_bias

.options method=gear reltol=1e-4
.control
set num_threads=1
save vddm en i(vdd) i(vload) i(v.xlsnk.vmeter) i(v.xltailpk.vmeter) i(v.xllim.vmeter) i(v.xltailvco.vmeter) i(v.xlmin.vmeter) i(v.xlwlt.vmeter)
tran 2n 50u

* EN edge at half the supply
let vh = v(vddm)[length(vddm) - 1] / 2
let ten = 0
meas tran ten when v(en)=$&vh rise=1

* read currents while enabled
meas tran m_isnk avg i(v.xlsnk.vmeter) from=25u to=29u
meas tran m_itail_pk avg i(v.xltailpk.vmeter) from=25u to=29u
meas tran m_ilim avg i(v.xllim.vmeter) from=25u to=29u
meas tran m_itail_vco avg i(v.xltailvco.vmeter) from=25u to=29u
meas tran m_imin avg i(v.xlmin.vmeter) from=25u to=29u
meas tran m_iwlt avg i(v.xlwlt.vmeter) from=25u to=29u
meas tran m_idd avg i(vdd) from=25u to=29u

* time from EN rising to the last sample outside a 1 % band around each final current
let settle = vector(6)
let k = 0
let window = time lt 25u
foreach meter v.xlsnk.vmeter v.xltailpk.vmeter v.xllim.vmeter v.xltailvco.vmeter v.xlmin.vmeter v.xlwlt.vmeter
  meas tran ifinal avg i($meter) from=25u to=29u
  let outside = abs(i($meter) - ifinal) gt 0.01 * abs(ifinal)
  let settle[k] = vecmax(time * outside * window) - ten
  let k = k + 1
end

* read leakage with EN low, consumer stand-ins included
let ileak = i(vdd) + i(vload)
meas tran m_ioff avg ileak from=45u to=50u

let isnk_ua = 1e6 * m_isnk
let itail_pk_ua = 1e6 * m_itail_pk
let ilim_ua = 1e6 * m_ilim
let itail_vco_ua = 1e6 * m_itail_vco
let imin_ua = 1e6 * m_imin
let iwlt_ua = 1e6 * m_iwlt
let idd_ua = -1e6 * m_idd
let settle_ns = 1e9 * maximum(settle)
let ioff_na = -1e9 * m_ioff
echo "isnk_ua = $&isnk_ua"
echo "itail_pk_ua = $&itail_pk_ua"
echo "ilim_ua = $&ilim_ua"
echo "itail_vco_ua = $&itail_vco_ua"
echo "imin_ua = $&imin_ua"
echo "iwlt_ua = $&iwlt_ua"
echo "idd_ua = $&idd_ua"
echo "settle_ns = $&settle_ns"
echo "ioff_na = $&ioff_na"
.endc
.end
