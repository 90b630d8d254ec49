Convergence of the channel's step control
=========================================

Every channel figure is a difference of two held values, so the step control of the channel
decks must leave the held value where a finer control would put it. The chosen control is the
one in ``benches/kw_stepctl.spice`` and ``benches/kw_tran.ctl``. A 125 MHz sine, gated on while
V(RS) is above 20 mV, holds the step near 0.3 ns from the ramp's last part through every flip.
Copies of the storage nodes, bit lines, word line and row rail onto 10 pF let truncation error
control see each flip, and a 10 ns largest step serves the rest. The control twice as fine through the flips doubles the
sine to 250 MHz and keeps the rest.

The record passes when shift20 and the 50 mV change of f agree within 2 % of themselves
between the two controls, on chan at tt and sf, and the readings of read's 27 C samples 3 and 6
agree within 1 mV.

Whole benches
-------------

At the chosen control, chan at tt and sf are the runs of the clean-clone CI of e717465, whose
benches equal those of d268b86 (the unfinished clean-clone run of 7ec9649 gave the same
figures). With the sine at 250 MHz, chan ran through ``signoff sim`` on
d268b86 with that one change (extracted kw_ivs and kw_pkd in both). The read decks of tt, 27 C,
samples 3 and 6 were written by ``signoff sim`` and run with ngspice alone, both ways, with the
step control of d268b86. The readings use ``scripts/post_read.py``'s formula with the committed
k = 0.685385. The sample 6 deck at the chosen control reads 50.278 mV, the same as the CI run of
e717465.

.. list-table::
   :header-rows: 1

   * - Figure
     - Chosen control (125 MHz)
     - Twice as fine (250 MHz)
     - Difference, % of itself
   * - chan tt: shift20, %
     - 3.033
     - 3.030
     - 0.08
   * - chan tt: 50 mV change of f, %
     - 7.734
     - 7.723
     - 0.14
   * - chan sf: shift20, %
     - 3.254
     - 3.254
     - 0.01
   * - chan sf: 50 mV change of f, %
     - 8.169
     - 8.182
     - 0.16
   * - chan sf: 100 mV change of f, %
     - 16.511
     - 16.504
     - 0.04
   * - read tt 27 C sample 3: 50 mV read as, mV
     - 49.346
     - 49.483
     - 0.14 mV apart
   * - read tt 27 C sample 6: 50 mV read as, mV
     - 50.278
     - 50.157
     - 0.12 mV apart

The record passes. Over every shift that both chan runs at tt have, f differs by 0.03 % at most
between the controls. The chosen control still stopped twice in these runs:
chan at tt stopped at the flips of its 60 mV run (the bench's rerun of that shift went
through, but signoff voids the run), and sample 3's calibration step stopped at 2.074 us (its
reading above uses the rerun's frequency). The control twice as fine stopped in none of its
runs. The stops are kept open as ``flip_stops`` in ``signoff/pending``.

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
