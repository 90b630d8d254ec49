* one ripple-bench transient to $t_stop, its cells' flips and bias current, and v(vco_out) written
* to $tag.txt for post_ripple.py
.include $ROOT/benches/kw_tran.ctl
.include $ROOT/benches/kw_flips.ctl
let ibias_ua = 1e6 * abs(@n.xtop.xmon.xbias.xmn1.nsg13_lv_nmos[ids])
echo "ibias_{$tag}_ua = $&ibias_ua"
wrdata {$tag}.txt v(vco_out)
