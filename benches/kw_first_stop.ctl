* stop of a bench's first channel transient: 70 ns into the window, which holds the fourth rising
* edge down to 57 MHz (the slowest fresh run is chan at slow, -20 C and 1.08 V, at 66.9 MHz: its
* fourth edge comes at most 60 ns into the window); later runs stop 5 periods of the last f into
* the window (kw_measure.ctl)
let t_first_stop = t_win_cs + 70e-9
set t_stop = "$&t_first_stop"
