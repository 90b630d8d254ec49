kw_hdr block bench: on-resistances and make-before-break

* supplies and the sense resistor stand-in
vdda vdda 0 {vdda}
rsense vdda vsns 200

* test control through a buffer-like source impedance
vtest test_src 0 pulse(0 {vdd} 100n 100p 100p 200n 400n)
rtest test_src test 200
ctest test 0 5f

* row load on the rail
iload vddar 0 500u

xdut vdda vsns vddar test 0 kw_hdr

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdda) v(vsns) v(vddar) v(test) v(xdut.hg) v(xdut.sg) i(vdda)
tran 10p 400n

* on-resistances with the load settled
meas tran vrail_low find v(vddar) at=90n
meas tran vsupply find v(vdda) at=90n
meas tran vrail_high find v(vddar) at=290n
meas tran vsense_high find v(vsns) at=290n
let rmh_ohm = (vsupply - vrail_low) / 500u
let rms_ohm = (vsense_high - vrail_high) / 500u
echo "rmh_ohm = $&rmh_ohm"
echo "rms_ohm = $&rms_ohm"

* order of the gates at both edges, half supply
let half = vsupply / 2
meas tran ms_on when v(xdut.sg)=half fall=1 from=100n
meas tran mh_off when v(xdut.hg)=half rise=1 from=100n
meas tran mh_on when v(xdut.hg)=half fall=1 from=300n
meas tran ms_off when v(xdut.sg)=half rise=1 from=300n
let mbb_rise_ps = 1e12 * (mh_off - ms_on)
let mbb_fall_ps = 1e12 * (ms_off - mh_on)
echo "mbb_rise_ps = $&mbb_rise_ps"
echo "mbb_fall_ps = $&mbb_fall_ps"

* rail glitch beyond the final level at the rising edge
meas tran rail_min min v(vddar) from=95n to=195n
let glitch_mv = 1000 * (vrail_high - rail_min)
echo "glitch_mv = $&glitch_mv"
.endc
.end
