Convergence of the channel's step control
=========================================

Every channel figure is a difference of two held values, so the step control of the channel
decks must leave the held value where a finer control would put it. The chosen control is the
one in ``benches/kw_stepctl.spice`` and ``benches/kw_tran.ctl``. A 125 MHz sine, gated on while
V(RS) is above 20 mV, holds the step near 0.3 ns from the ramp's last part through every flip.
Copies of the storage nodes, bit lines, word line and row rail onto 10 pF let truncation error
control see each flip, and a 10 ns largest step serves the rest, with trapezoidal integration
(``benches/kw_options.spice``). The control twice as fine through the flips doubles the sine to
250 MHz and keeps the rest.

The record passes when shift20 and the 50 mV change of f agree within 2 % of themselves
between the two controls, on chan at tt and sf, and the readings of read's 27 C samples 3 and 6
agree within 1 mV.

Whole benches
-------------

Both controls ran on the benches of 6f91e25 (trapezoidal integration, f over two VCO periods,
extracted kw_ivs and kw_pkd). At the chosen control, chan at tt and sf ran through ``signoff
sim``; with the sine at 500 MHz, the same decks ran with ngspice alone at 0, 20, 50 and 100 mV.
The read decks of tt, 27 C, samples 3 and 6 were written by ``signoff sim`` and run with ngspice
alone at both controls, and read with ``scripts/post_read.py`` and the committed k = 0.685533.

.. list-table::
   :header-rows: 1

   * - Figure
     - Chosen control (250 MHz)
     - Twice as fine (500 MHz)
     - Difference, % of itself
   * - chan tt: shift20, %
     - 3.119
     - 3.106
     - 0.41
   * - chan tt: 50 mV change of f, %
     - 7.796
     - 7.815
     - 0.24
   * - chan sf: shift20, %
     - 3.221
     - 3.169
     - 1.63
   * - chan sf: 50 mV change of f, %
     - 8.198
     - 8.216
     - 0.22
   * - read tt 27 C sample 3: 50 mV read as, mV
     - 50.871
     - 50.949
     - 0.08 mV apart
   * - read tt 27 C sample 6: 50 mV read as, mV
     - 51.866
     - 51.935
     - 0.07 mV apart

The record passes. Over the runs that both controls made, f differs by 0.06 % at most and
HOLD - VZ by 0.011 mV at most. The 5 mV readings of samples 3 and 6 moved by
0.20 and 0.10 mV. The chosen control stopped once in these runs, chan at sf at the flips of its
40 mV run (2.071 us), which signoff voids; the control twice as fine stopped in none. The
stops stay open as ``flip_stops`` in ``signoff/pending``.

With trapezoidal integration and the sine at 125 MHz the record failed: chan at tt held 0.984 of
VIV's top at 20 mV and 0.979 at 30 mV against 0.974 at the other shifts, and read shift20 as
2.77 % against 3.09 % at 250 MHz (``doc/failures.rst``, "CI over its 120 minutes on a slower
machine").

Controls tried before
---------------------

``doc/failures.rst`` ("Held value set by the time step") lists the single transients behind the
choice. Whole-bench attempts before the chosen control:

- Gear integration with the sine at 125 MHz, the control of the benches before 6f91e25,
  converged: shift20 3.030 and 3.034 % at tt, 3.255 and 3.253 % at sf, the 50 mV change 7.726
  and 7.724 % at tt, 8.164 and 8.188 % at sf, and samples 3 and 6 of that time (other dies than
  now) read 49.426 and 49.567 mV, 50.096 and 50.145 mV (125 and 250 MHz; clean-clone CI of
  128e4e2 and ``signoff sim``). It was left for cost: a channel transient took 20 % more Newton
  iterations than trapezoidal integration at 250 MHz.

- A 250 MHz sine gated on above 10 mV of V(RS), alone with ngspice's default chgtol,
  converged (chan at tt: shift20 3.050 and 3.020 %, the 50 mV change 7.741 and 7.724 % at 250
  and 500 MHz; at sf 3.265 and 3.262 %, 8.190 and 8.153 %), but chan at tt stopped with
  'timestep too small' at the flips of its 10 mV run, and the 500 MHz read decks of samples 3
  and 6 stopped in their calibration step and their 50 mV run. A flip crossed in one 0.14 ns
  step can still leave NaN in ngspice's Newton iterate.
- The same sine with the 32 storage nodes copied onto 1 pF took those read decks through, and
  converged (chan at tt: shift20 3.037 and 3.034 % at 250 and 500 MHz; at sf 3.236 and
  3.238 %, the 50 mV change 8.162 and 8.146 %), but sample 6's calibration step at 27 C
  stopped at 2.105 us.
- A chgtol of 1e-16 C with a 1 ns largest step stopped in none of its runs, but its held value
  moved with the largest step (the 50 mV change at tt 7.92 % at 1 ns, 8.45 % at 2 ns), and it
  costs 1.8 times the Newton iterations of the old benches.
- A 62.5 MHz sine, with a 2 ns preset of the storage nodes in place of the bench's write of P
  (both since dropped; ``doc/failures.rst``, "CI time set by the running ring and the bench's
  own write"): one read transient at tt, 27 C took 9 % fewer Newton iterations than at 125 MHz
  with HOLD - VZ within 0.005 mV, but on the whole read deck of sample 6 the 50 mV run read f
  113.183 MHz against 117.419 MHz at 125 MHz, a 50 mV change of 11.39 % against 8.08 %: the
  0.53 ns step through the flips let several cells flip in one step again.
