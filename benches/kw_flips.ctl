* count the cells the test write flipped from the held pattern; flipped is 1 only if all 16 did
let q_held = vector(16)
foreach c 2 3 4 5 9 11 12 14
  let q_held[$c] = 1 - held_inverse_cs
end
foreach c 0 1 6 7 8 10 13 15
  let q_held[$c] = held_inverse_cs
end
let flips = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let q_before = -1
  let q_after = -1
  meas tran q_before find v(xtop.xrow.xc{$c}.q) at=$&t_twr_cs
  meas tran q_after find v(xtop.xrow.xc{$c}.q) at=$&t_twr_end_cs
  let measured = (q_before gt -0.5) and (q_after gt -0.5)
  let held_before = measured and ((q_before gt 0.5 * vdda_cs) eq q_held[$c])
  let moved_after = (q_after gt 0.5 * vdda_cs) ne q_held[$c]
  let flips = flips + (held_before and moved_after)
end
let flipped = flips eq 16
echo "flips_{$tag} = $&flips"
