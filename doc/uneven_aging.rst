Uneven aging
============

kalagewatch is calibrated with every stressed pull-up of the row shifted alike, and every
channel bench of the sign-off ages the 16 pull-ups by one shift. A frame buffer writes and holds
its cells unevenly, so in the product the pull-ups of a row drift by different amounts. The
uneven bench (``benches/uneven.sp``) ages the stressed pull-up of each cell by its own shift and
reads the row as the product does, from the die's own calibration step and the committed k.

Bench
-----

Every case is one whole channel measurement at tt, 27 C, with both supplies at 1.20 V and with
kw_ivs and kw_pkd extracted from their layouts. The fresh case is also the base of the die's
calibration, and a seventh transient lowers VDDA by 30 mV for ``S_V``. Each reading is
``-(delta / fresh) / (k x S_V x r(VDDA))`` with ``r(1.20 V) = 1``, as in the datasheet's section
"Calibration and reading".

You run it with ``make uneven``, which calls ``signoff sim benches/uneven.toml uneven --corner
tt -j 1`` and then ``scripts/post_uneven.py`` on the run's log. The seven transients take about
11 minutes on one core. The script fails when the log holds an ngspice error or a transient that
stopped short, when the test write of a case did not flip all 16 cells, when the shifts read back
from the devices differ from the case's, or when the run is not at 27 C and 1.20 V.

The word line is one node and the 16 cells and their columns are alike in the netlist, so a
cell's place along the row does not change its part in the simulation. What differs between
cells is the pull-up that the held pattern P = 0x5A3C stresses: the left one in cells 2, 3, 4,
5, 9, 11, 12 and 14, the right one in the others. The quarter and the half therefore take as many
cells from each side. The spread gives cell c a shift of ``100 x b(c) / 15`` mV, where ``b(c)``
is c with its four bits reversed, so the large shifts fall on both sides and along the whole row
(cell 15 carries 100 mV, cell 7 93.3 mV, cell 0 none).

Results
-------

The figures are from ``make uneven`` on the benches of 128e4e2, under the channel's step control
(``doc/convergence.rst``); none of its seven transients stopped. The shifts are the ones read
back from the devices, and the reading uses ``S_die`` = 0.154571 %/mV from the fresh case and
the stepped one (138.279 and 128.920 MHz).

.. list-table::
   :header-rows: 1

   * - Case
     - Aged cells
     - Mean shift, mV
     - Largest shift, mV
     - f, MHz
     - Reading, mV
     - Reading / mean
   * - fresh
     - none
     - 0
     - 0
     - 138.279
     - 0.00
     - \-
   * - uniform
     - all 16 at 50 mV
     - 50
     - 50
     - 127.592
     - 50.00
     - 1.000
   * - one
     - cell 2 at 100 mV
     - 6.25
     - 100
     - 131.861
     - 30.03
     - 4.804
   * - quarter
     - cells 0, 4, 9, 13 at 100 mV
     - 25
     - 100
     - 119.133
     - 89.58
     - 3.583
   * - half
     - even cells at 100 mV
     - 50
     - 100
     - 118.102
     - 94.40
     - 1.888
   * - spread
     - 0 to 100 mV in 16 steps
     - 50
     - 100
     - 120.080
     - 85.15
     - 1.703

The uniform case reads exactly 50 mV because k was fitted on the same 50 mV uniform shift at tt
by the cal bench, so it shows that this bench reproduces that run.

Reading an unevenly aged row
----------------------------

A reading is weighted toward the most-aged pull-ups of the row and is not their mean. Once a
quarter of the cells carry a shift, the row reads close to that shift whatever the other cells
hold (89.6 mV for a quarter, 94.4 mV for half at 100 mV), while a single cell at 100 mV reads
30 mV, nearly five times the row's mean. You should take a reading as an estimate of the shift
of the row's few weakest pull-ups, which set its write margin, and note that a lone outlying
cell is read at about a third of its shift.

The top of V(RS) in the one-cell case is 3.64 mV below the fresh one (68.59 against 72.22 mV),
close to a sixteenth of the fresh top (4.51 mV). This suggests that the aged cell flips early in
the word line's ramp and takes its whole current out of the row before the other cells reach
their top.

Limits of these figures
-----------------------

The figures are from one run at the typical corner and 27 C without mismatch. Under the 1 ns
largest step of the benches before the step control (``make uneven`` on a0e8031), the same
cases read 30.24 (one cell), 94.36 (a quarter), 99.88 (half) and 88.45 mV (spread), because
that step could put several cells' flips into one step (the section "One mismatch sample reads
50 mV as 72.5 mV" of Design failures); an uneven row is read through the order of its flips.
