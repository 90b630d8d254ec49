* one channel transient that ends at the VCO's sixth rising edge in the window, or at $t_stop
* if the VCO gives fewer; the transient and its step control are those of kw_tran.ctl
* ngspice pauses the transient when it passes the window's opening and at every crossing of
* VDDM/2 after it, and it is left paused after the sixth rise, whose interval the measurement
* then holds. The first pause moves the steps after it a little (chan deck at tt, 0 mV, ngspice
* alone: f 138.284 against 138.279 MHz run through); nothing before the window moves.
let edge_win = t_win_cs
delete all
stop when time > $&edge_win
tran 1n $t_stop 0 10n
let edge_bound = $t_stop
let edge_end = time[length(time) - 1]
let edge_vh = 0.5 * v(vddm)[0]
let edge_rises = 0
let edge_pauses = 0
* a stopped run ends before the window; at most 40 pauses, two a period
let edge_go = (edge_end ge edge_win) and (edge_end lt edge_bound)
while edge_go
  delete all
  if v(vco_out)[length(time) - 1] gt edge_vh
    stop when v(vco_out) < $&edge_vh
  else
    stop when v(vco_out) > $&edge_vh
  end
  let edge_last = edge_end
  resume
  let edge_pauses = edge_pauses + 1
  let edge_end = time[length(time) - 1]
  if v(vco_out)[length(time) - 1] gt edge_vh
    let edge_rises = edge_rises + 1
  end
  let edge_go = (edge_rises lt 6) and (edge_end gt edge_last) and (edge_end lt edge_bound) and (edge_pauses lt 40)
end
delete all
echo "cost: transient to $&edge_end s"
