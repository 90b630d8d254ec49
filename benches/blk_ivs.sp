kw_ivs block bench: gain, linearity, levels and step response

* supplies, bias and enable
vdda vdda 0 {vdda}
ven en_src 0 pwl(0 {vdd} 1.5u {vdd} 1.51u 0)
ren en_src en 1k
isnk isnk 0 pwl(0 10u 1.5u 10u 1.51u 0)

* row current stand-in, measured by vrow, and the next stage's input load
vrow vsns row 0
irow row 0 dc 0 pwl(0 0 200n 0 210n 300u 700n 300u 710n 550u 1.2u 550u 1.21u 0)
cviv viv 0 50f
cvz vz 0 50f

xdut vdda vsns viv vz isnk en 0 kw_ivs

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdda) v(vsns) v(viv) v(vz) i(vdda) i(vrow) v(xdut.a) v(xdut.b) v(xdut.x) v(xdut.g)

* sweep the row current
dc irow 0 600u 5u
let irw = i(vrow)
let vrs = v(vdda) - v(vsns)
let out = v(viv) - v(vz)
let gain = deriv(v(viv)) / deriv(vrs)
meas dc g find gain at=300u
meas dc vz_v find v(vz) at=0
meas dc viv0_v find v(viv) at=0
meas dc viv550_v find v(viv) at=550u
meas dc vrs550 find vrs at=550u
meas dc supply0 find i(vdda) at=0
let off_mv = 1000 * (viv0_v - vz_v)
let vrs550_mv = 1000 * vrs550
let idd_ua = -1e6 * supply0
echo "g = $&g"
echo "vz_v = $&vz_v"
echo "viv0_v = $&viv0_v"
echo "viv550_v = $&viv550_v"
echo "off_mv = $&off_mv"
echo "vrs550_mv = $&vrs550_mv"
echo "idd_ua = $&idd_ua"

* fit a line through zero over 100 to 550 uA
let inside = (irw ge 99u) * (irw le 551u)
let slope = mean(inside * irw * out) / mean(inside * irw * irw)
let deviation = inside * abs(out - slope * irw)
let lin_err_pct = 100 * vecmax(deviation) / (slope * 550u)
echo "lin_err_pct = $&lin_err_pct"

* headroom of the pair drains and of the sinks below them
let pair_a = v(xdut.a) - v(xdut.g)
let pair_b = v(xdut.b) - v(xdut.x)
let hdr_a = vecmin(pair_a)
let hdr_b = vecmin(pair_b)
let hdr_min_v = min(hdr_a, hdr_b)
let sink_x = vecmin(v(xdut.x))
let sink_g = vecmin(v(xdut.g))
let sink_min_v = min(sink_x, sink_g)
echo "hdr_min_v = $&hdr_min_v"
echo "sink_min_v = $&sink_min_v"

* step the row current and time the settling of VIV
tran 0.2n 1.4u
meas tran v300 find v(viv) at=690n
meas tran v300pk max v(viv) from=200n to=690n
meas tran t300 when v(viv)=v300 rise=1 from=200n
let ovs_step_mv = 1000 * (v300pk - v300)
echo "ovs_step_mv = $&ovs_step_mv"
meas tran vzt find v(vz) at=190n
let band = 0.01 * (v300 - vzt)
let window = (time gt 211n) * (time lt 690n)
let error = window * abs(v(viv) - v300)
meas tran tlast when error=band cross=last
let settle_ns = 1e9 * (tlast - 210n)
echo "settle_ns = $&settle_ns"

* gate the stage off at 1.5 us and average its supply current once settled
tran 2n 4u
meas tran idd_off avg i(vdda) from=3.5u to=4u
let idd_off_na = -1e9 * idd_off
echo "idd_off_na = $&idd_off_na"
.endc
.end
