kw_ivs gain on its own

vdda vdda 0 {vdda}
ven en_src 0 {vdd}
ren en_src en 1k
isnk isnk 0 10u
vrow vsns row 0
irow row 0 0
cviv viv 0 50f
cvz vz 0 50f

xdut vdda vsns viv vz isnk en 0 kw_ivs

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdda) v(vsns) v(viv) v(vz)

* sweep the row current and take the slope at 300 uA
dc irow 0 600u 5u
let vrs = v(vdda) - v(vsns)
let gain = deriv(v(viv)) / deriv(vrs)
meas dc g find gain at=300u
meas dc vz_v find v(vz) at=0
echo "g = $&g"
echo "vz_v = $&vz_v"
.endc
.end
