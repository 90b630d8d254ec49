* age every stressed pull-up of P = 0x5A3C by $shift mV over its drawn value
foreach c 2 3 4 5 9 11 12 14
  let aged = drawn[$c] + $shift / 1000
  alter @n.xtop.xrow.xc{$c}.xpul.nsg13_lv_pmos[delvto] = aged
end
foreach c 0 1 6 7 8 10 13 15
  let aged = drawn[$c] + $shift / 1000
  alter @n.xtop.xrow.xc{$c}.xpur.nsg13_lv_pmos[delvto] = aged
end
