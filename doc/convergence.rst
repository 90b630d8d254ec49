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

At the chosen control, chan at tt and sf and read at tt, 27 C, samples 3 and 6 are the runs of
the clean-clone CI of 128e4e2. With the sine at 250 MHz, chan ran through ``signoff sim`` on the
benches of 128e4e2 with that one change, and the read decks of tt, 27 C, samples 3 and 6 were
written by ``signoff sim`` with it and run with ngspice alone (extracted kw_ivs and kw_pkd in
all). The
readings use ``scripts/post_read.py``'s formula with the committed k = 0.685137; where signoff
voided a run, its figures are read from the run's log, where the bench's own rerun of the
transient went through.

.. list-table::
   :header-rows: 1

   * - Figure
     - Chosen control (125 MHz)
     - Twice as fine (250 MHz)
     - Difference, % of itself
   * - chan tt: shift20, %
     - 3.030
     - 3.034
     - 0.13
   * - chan tt: 50 mV change of f, %
     - 7.726
     - 7.724
     - 0.03
   * - chan sf: shift20, %
     - 3.255
     - 3.253
     - 0.06
   * - chan sf: 50 mV change of f, %
     - 8.164
     - 8.188
     - 0.29
   * - chan sf: 100 mV change of f, %
     - 16.497
     - 16.496
     - 0.01
   * - read tt 27 C sample 3: 50 mV read as, mV
     - 49.426
     - 49.567
     - 0.14 mV apart
   * - read tt 27 C sample 6: 50 mV read as, mV
     - 50.096
     - 50.145
     - 0.05 mV apart

The record passes. Over every shift of chan at tt and sf, f differs by 0.04 % at most between the
controls. The chosen control stopped in two of these runs, as in the clean-clone CI of e717465,
whose steps through the flips are the same: chan at tt at the flips of its 60 mV run (2.031 us)
and sample 3's calibration step (2.074 us). In both the bench's rerun of the transient went
through and the figures above use it, but signoff voids the runs. The control twice as fine
stopped in none of its runs. The stops stay open as ``flip_stops`` in ``signoff/pending``.

The same record on the benches of d268b86 (the ring released two clk cycles before the window,
f from the window's second edge over 8.5 periods, the first run 150 ns into the window) passed
too: shift20 3.033 and 3.030 % at tt, 3.254 and 3.254 % at sf, the 50 mV change 7.734 and
7.723 % at tt, 8.169 and 8.182 % at sf, and samples 3 and 6 read 49.346 and 49.483 mV, 50.278
and 50.157 mV (chosen and twice as fine; chosen from the clean-clone CI of e717465).

Controls tried before
---------------------

``doc/failures.rst`` ("Held value set by the time step") lists the single transients behind the
choice. Three whole-bench attempts came before the chosen control:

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
