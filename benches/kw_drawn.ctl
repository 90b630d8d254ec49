* read the drawn threshold offsets of the stressed pull-ups of P = 0x5A3C
let drawn = vector(16)
foreach c 2 3 4 5 9 11 12 14
  let drawn[$c] = @n.xtop.xrow.xc{$c}.xpul.nsg13_lv_pmos[delvto]
end
foreach c 0 1 6 7 8 10 13 15
  let drawn[$c] = @n.xtop.xrow.xc{$c}.xpur.nsg13_lv_pmos[delvto]
end
