kalagewatch reading noise from .noise at the top of the test write
.include $ROOT/spice/kw_monitor.spice

* V(RS) at the top of the test write at tt, 0 mV (chan, clean-clone CI run of 6e12f07)
.csparam vrs_top_cs=72.2m

* supplies and controls
vdda vdda 0 {vdda}
vddm vddm 0 {vdd}
ven en 0 {vdd}
vtest test 0 {vdd}
vtest_low test_low 0 0
vrst pd_rst 0 0
vrun run 0 0

* capture: the monitor at the top, the row as a current out of its rail
xcap en test pd_rst run cap_iwlt cap_out vdda cap_rail vddm 0 kw_monitor
vcap_wlt cap_iwlt vdda 0
ccap_out cap_out 0 10f
irow cap_rail 0 dc 0.35m ac 1

* The loop must keep charging C_H to stay in tracking at an operating point. The charge near the
* top is not measured here, so 0.4 uA (C_H at 0.4 V/us) and pkd_loop's 75 nA are both run.
icharge xcap.hold 0 0.4u

* count: the monitor in the window with test low. HOLD is held by a source at the captured
* level, because kw_pkd's output floats in hold and its noise there is the capture's.
* The ring stays still, since .noise needs an operating point; the V-to-I is biased as in the window.
xcount en test_low pd_rst run count_iwlt count_out vdda count_rail vddm 0 kw_monitor
vcount_wlt count_iwlt vdda 0
ccount_out count_out 0 10f
vhold xcount.hold 0 dc 0.24 ac 1

* a copy of C_H for its value
xcref cref 0 cap_cmim w=26e-6 l=26e-6 m=1
vcref cref 0 dc 0 ac 1

.control
set num_threads=1
let figures = vector(16)
let irow_top = 0.35e-3

* scale the row current until V(RS) sits at the top
let k = 0
while k < 3
  op
  let irow_top = irow_top * vrs_top_cs / (v(vdda) - v(xcap.vsns))
  alter irow dc = $&irow_top
  let k = k + 1
end

* hold the count's HOLD at the captured level
op
let figures[0] = 1000 * (v(vdda) - v(xcap.vsns))
let figures[1] = 1000 * (v(xcap.hold) - v(xcap.vz))
let figures[2] = v(xcap.hold)
let held_v = v(xcap.hold)
alter vhold dc = $&held_v
setplot const
let vrs_top_mv = figures[0]
let sig_top_mv = figures[1]
let hold_v = figures[2]
echo "vrs_top_mv = $&vrs_top_mv"
echo "sig_top_mv = $&sig_top_mv"
echo "hold_v = $&hold_v"

* peak loop's closed-loop bandwidth (HOLD over VIV), C_H at 1 MHz, V-to-I gain to NC
ac dec 50 1k 10g
let loop_db = db(abs(v(xcap.hold) / v(xcap.viv)))
let loop_edge = loop_db[0] - 3
meas ac loop_bw when loop_db=$&loop_edge fall=1
let figures[3] = loop_bw
let figures[4] = abs(i(vcref)[150]) / (2 * pi * real(frequency[150]))
let figures[5] = abs(v(xcount.xvco.nc)[0])
setplot const
let loop_bw = figures[3]
let loop_bw_mhz = loop_bw / 1e6
let c_hold_pf = 1e12 * figures[4]
let ktc_uv = 1e6 * sqrt(boltz * (273.15 + 27) / figures[4])
let count_gain = figures[5]
echo "loop_bw_mhz = $&loop_bw_mhz"
echo "c_hold_pf = $&c_hold_pf"
echo "ktc_uv = $&ktc_uv"
echo "count_gain = $&count_gain"

* Integrate from 1 Hz: the flicker below a reading's own length still differs between a reading
* and a fresh count taken long before. The 1 to 10 Hz decade shows what each decade adds.

* capture: HOLD while tracking, up to 1 GHz where the loop has long rolled off
noise v(xcap.hold) irow dec 20 1 1g
let figures[6] = onoise_total
noise v(xcap.hold) irow dec 20 1 $&loop_bw
let figures[7] = onoise_total
noise v(xcap.hold) irow dec 20 1 10
let figures[8] = onoise_total
noise v(xcap.hold, xcap.vz) irow dec 20 1 1g
let figures[9] = onoise_total
noise v(xcap.viv) irow dec 20 1 $&loop_bw
let figures[10] = onoise_total

* capture at pkd_loop's charge
alter icharge dc = 75n
noise v(xcap.hold) irow dec 20 1 1g
let figures[11] = onoise_total
alter icharge dc = 0.4u
setplot const
let capture_uv = 1e6 * figures[6]
let capture_in_bw_uv = 1e6 * figures[7]
let capture_1hz_decade_uv = 1e6 * figures[8]
let capture_hold_vz_uv = 1e6 * figures[9]
let viv_in_bw_uv = 1e6 * figures[10]
let capture_75n_uv = 1e6 * figures[11]
echo "capture_uv = $&capture_uv"
echo "capture_in_bw_uv = $&capture_in_bw_uv"
echo "capture_1hz_decade_uv = $&capture_1hz_decade_uv"
echo "capture_hold_vz_uv = $&capture_hold_vz_uv"
echo "viv_in_bw_uv = $&viv_in_bw_uv"
echo "capture_75n_uv = $&capture_75n_uv"

* count: VZ and the V-to-I referred to HOLD, up to 1/(2T) of the 40 us product window
noise v(xcount.xvco.nc) vhold dec 20 1 12.5k
let figures[12] = inoise_total
setplot const
let count_uv = 1e6 * figures[12]
echo "count_uv = $&count_uv"
.endc
.end
