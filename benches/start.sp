kw_bias start-up testbench

* consumer stand-in: a pMOS diode to the supply, gated off with EN low
.subckt load port en supply
vmeter diode port 0
xdiode diode gate supply supply sg13_lv_pmos w=2u l=2u ng=1 m=1
xgate gate en supply supply sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
rtie diode gate 1
.ends

* one bias block with its six consumers
.subckt rig en supply
xdut en isnk itail_pk ilim itail_vco imin iwlt supply 0 kw_bias
xl1 isnk en supply load
xl2 itail_pk en supply load
xl3 ilim en supply load
xl4 itail_vco en supply load
xl5 imin en supply load
xl6 iwlt en supply load
.ends

* fast ramp, EN follows the supply
vfast sfast 0 pwl(0 0 10n {vdd})
rfast sfast enfast 1k
xfast enfast sfast rig

* slow ramp, EN follows the supply
vslow sslow 0 pwl(0 0 100u {vdd})
rslow sslow enslow 1k
xslow enslow sslow rig

* supply up, then EN high, low and high again
vtog stog 0 pwl(0 0 10n {vdd})
ventog entog_src 0 pwl(0 0 10u 0 10.1u {vdd} 40u {vdd} 40.1u 0 60u 0 60.1u {vdd})
rtog entog_src entog 1k
xtog entog stog rig

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(v.xfast.xl1.vmeter) i(v.xfast.xl2.vmeter) i(v.xfast.xl3.vmeter) i(v.xfast.xl4.vmeter) i(v.xfast.xl5.vmeter) i(v.xfast.xl6.vmeter)
save i(v.xslow.xl1.vmeter) i(v.xslow.xl2.vmeter) i(v.xslow.xl3.vmeter) i(v.xslow.xl4.vmeter) i(v.xslow.xl5.vmeter) i(v.xslow.xl6.vmeter)
save i(v.xtog.xl1.vmeter) i(v.xtog.xl2.vmeter) i(v.xtog.xl3.vmeter) i(v.xtog.xl4.vmeter) i(v.xtog.xl5.vmeter) i(v.xtog.xl6.vmeter)

* start every node at zero so that the start-up circuit does the work
tran 20n 130u uic

* take the smallest port current of each case near the end
let smallest = vector(3)
let k = 0
foreach case xfast xslow xtog
  let low = 1
  foreach port 1 2 3 4 5 6
    let iport = -1
    meas tran iport avg i(v.{$case}.xl{$port}.vmeter) from=120u to=130u
    if iport < low
      let low = iport
    end
  end
  let smallest[k] = 1e6 * low
  let k = k + 1
end

let ibias_fast_ua = smallest[0]
let ibias_slow_ua = smallest[1]
let ibias_toggle_ua = smallest[2]
let ibias_min_ua = minimum(smallest)
echo "ibias_fast_ua = $&ibias_fast_ua"
echo "ibias_slow_ua = $&ibias_slow_ua"
echo "ibias_toggle_ua = $&ibias_toggle_ua"
echo "ibias_min_ua = $&ibias_min_ua"
.endc
.end
