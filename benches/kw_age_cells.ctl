* age the stressed pull-up of each cell c of P = 0x5A3C by cell_shift[c] mV over its drawn value
foreach c 2 3 4 5 9 11 12 14
  let aged = drawn[$c] + cell_shift[$c] / 1000
  alter @n.xtop.xrow.xc{$c}.xpul.nsg13_lv_pmos[delvto] = aged
end
foreach c 0 1 6 7 8 10 13 15
  let aged = drawn[$c] + cell_shift[$c] / 1000
  alter @n.xtop.xrow.xc{$c}.xpur.nsg13_lv_pmos[delvto] = aged
end

* read back the shifts the devices now hold, printed under $tag
let applied = 0 * vector(16)
foreach c 2 3 4 5 9 11 12 14
  let applied[$c] = 1000 * (@n.xtop.xrow.xc{$c}.xpul.nsg13_lv_pmos[delvto] - drawn[$c])
end
foreach c 0 1 6 7 8 10 13 15
  let applied[$c] = 1000 * (@n.xtop.xrow.xc{$c}.xpur.nsg13_lv_pmos[delvto] - drawn[$c])
end
let applied_mean = mean(applied)
let applied_max = vecmax(applied)
let applied_min = vecmin(applied)
echo "mean_shift_{$tag}_mv = $&applied_mean"
echo "max_shift_{$tag}_mv = $&applied_max"
echo "min_shift_{$tag}_mv = $&applied_min"
