Convergence of the channel's step control
=========================================

Every channel figure is a difference of two held values, so the step control of the channel
decks must leave the held value where a finer control would put it. The chosen control is the
one in ``benches/kw_stepctl.spice`` and ``benches/kw_tran.ctl``: a 125 MHz sine, gated on while V(RS)
is above 20 mV, holds the step near 0.3 ns from the ramp's last part through every flip, copies of the storage
nodes, bit lines, word line and row rail onto 10 pF let truncation error control see each flip,
and a 10 ns largest step serves the rest. The control twice as fine through the flips doubles the
sine to 250 MHz and keeps the rest.

You pass the record when shift20 and the 50 mV change of f agree within 2 % of themselves
between the two controls, on chan at tt and sf, and the readings of read's 27 C samples 3 and 6
agree within 1 mV.

Whole benches
-------------

chan at tt and sf ran through ``signoff sim`` on d268b86 (extracted kw_ivs and kw_pkd), once as
committed and once with the sine at 250 MHz. The read decks of tt, 27 C, samples 3 and 6 were
written by ``signoff sim`` and run with ngspice alone, both ways, with the step control of
d268b86. The readings use
``scripts/post_read.py``'s formula with the committed k = 0.685137.

@TABLE@

Neither control stopped in any of these runs.

Controls tried before
---------------------

``doc/failures.rst`` ("Held value set by the time step") lists the single transients behind the
choice. Two whole-bench attempts came before the chosen control:

- A 250 MHz sine gated on above 10 mV of V(RS), alone with ngspice's default chgtol, converged (chan at tt: shift20
  3.050 and 3.020 %, the 50 mV change 7.741 and 7.724 % at 250 and 500 MHz; at sf 3.265 and
  3.262 %, 8.190 and 8.153 %), but chan at tt stopped with 'timestep too small' at the flips of its
  10 mV run, and the 500 MHz read decks of samples 3 and 6 stopped in their calibration step and
  their 50 mV run. A flip crossed in one 0.14 ns step can still leave NaN in ngspice's Newton
  iterate.
- The same sine with the 32 storage nodes copied onto 1 pF took those read decks through, and
  converged (chan at tt: shift20 3.037 and 3.034 % at 250 and 500 MHz; at sf 3.236 and
  3.238 %, the 50 mV change 8.162 and 8.146 %), but sample 6's calibration step at 27 C
  stopped at 2.105 us.
- A chgtol of 1e-16 C with a 1 ns largest step stopped in none of its runs, but its held value
  moved with the largest step (the 50 mV change at tt 7.92 % at 1 ns, 8.45 % at 2 ns), and it
  costs 1.8 times the Newton iterations of the old benches.
