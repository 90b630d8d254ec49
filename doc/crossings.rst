Crossing runs
=============

The five sign-off corners move process, supply and temperature together, and VDDA follows VDDM.
The crossings pull them apart: slow and cold, fast devices hot at the low supply, fast and cold
for the VCO's highest frequency, VDDA 0.24 V above and below VDDM at -20 C, and typical
transistors against slow and fast passives. Each block bench is run once at each crossing where
it applies, outside CI, and a block that stops working or misses its budget there must be mended
and kept as a row, or listed in ``signoff/pending``.

The block benches run on the schematic netlists, and the whole channel (chan) runs with the
extracted kw_ivs and kw_pkd, as in the sign-off. Every figure below is from the runs on commit
6702361: ``make crossings`` for the block benches (``build/crossings/table.txt``), and ``signoff
sim benches/crossings_chan.toml chan --corner CROSSING -j 1``, the call that ``make
crossings-chan`` makes, for the channel. A figure is named by its bench, given in the column
heading, and its crossing, given in the row.

Crossings
---------

The crossings are corners of ``benches/crossings.toml`` alone. That file includes the locked
limits, as ``benches/blocks.toml`` does, so its rows are the locked ones and no crossing binds a
row. It lives outside ``signoff/``, so the sign-off run does not take it.

============  =======  ========  ========  ======  =======  ====================================
Crossing      Process  VDDM, V   VDDA, V   T, C    res/cap  Benches
============  =======  ========  ========  ======  =======  ====================================
slow_cold     ss       1.08      1.08      -20     wcs      all
fast_hot_low  ff       1.08      1.08      85      bcs      all
fast_cold     ff       1.32      1.32      -20     bcs      all
tt_rc_wcs     tt       1.20      1.20      27      wcs      all
tt_rc_bcs     tt       1.20      1.20      27      bcs      all
ss_vdda_high  ss       1.08      1.32      -20     wcs      blk_ivs, blk_hdr, blk_row
sf_vdda_high  sf       1.08      1.32      -20     typical  blk_ivs, blk_hdr, blk_row
ss_vdda_low   ss       1.32      1.08      -20     wcs      blk_ivs, blk_hdr, VDDM benches
sf_vdda_low   sf       1.32      1.08      -20     typical  blk_ivs, blk_hdr, VDDM benches
============  =======  ========  ========  ======  =======  ====================================

The VDDM benches are blk_bias, blk_pkd, droop and blk_vco. Where VDDA alone is raised, their
supply, process and temperature equal slow_cold or the sf corner, so they are not rerun. blk_row
sees VDDA only, and is not rerun where VDDA alone is lowered for the same reason. HBT corners
follow res and cap at the ss and ff crossings and stay typical elsewhere.

Running
-------

You start the block benches with::

    make crossings

The target builds the netlists and calls ``signoff sim benches/crossings.toml BENCH --corner
CROSSING`` for each of the 53 runs, one at a time on one core. Each run has its own folder,
``build/crossings/BENCH/CROSSING``, with signoff's output and exit status beside it, so no run
overwrites another. ``scripts/crossings.py`` then reads every run's ``run.log`` and writes one
table, a block per bench with a column per crossing. It exits non-zero when a log is missing,
when a log holds no figure, or when signoff voided the run, and lists those runs at the end. The
whole target took 35 minutes on a shared machine, of which the seven blk_row runs took 15.
``make crossings CROSS_ROW=`` leaves the blk_row runs out.

You run the whole channel at the supply crossing with::

    make crossings-chan

It runs chan at ss_vdda_high and sf_vdda_high from ``benches/crossings_chan.toml``, which holds
these two crossings and the drawn kw_ivs and kw_pkd, and prints the rows' verdicts and the post
script's figures for each. Each corner took 21 to 24 minutes on one core. ``make crossings-chan
CHAN_CROSSINGS=sf_vdda_high`` runs one of them.

Levels on the VDDA side
-----------------------

kw_ivs is stepped to 550 uA in blk_ivs. The current at which VIV would reach the 0.33 V top of
the slow cold levels (kalagewatch: architecture and budgets, Levels) is read from a line through
the run's VIV at 0 and 550 uA, and is an extrapolation beyond 600 uA.

============  =========  =========  =============  ===========  ============  ===========
Crossing      G          VZ, V      VIV at 550 uA  G x V(RS)    VIV = 0.33 V  MH / MS
              (blk_ivs)  (blk_ivs)  V (blk_ivs)    at 550 uA,   at, uA        on, ohm
                                                   V (blk_ivs)  (blk_ivs)     (blk_hdr)
============  =========  =========  =============  ===========  ============  ===========
slow_cold     1.731      0.105      0.286          0.188        681           4.36 / 13.7
fast_hot_low  1.728      0.110      0.307          0.197        616           3.22 / 9.48
fast_cold     1.741      0.080      0.227          0.144        955           2.33 / 6.53
tt_rc_wcs     1.738      0.124      0.349          0.221        503           3.40 / 9.77
tt_rc_bcs     1.734      0.093      0.263          0.167        776           3.40 / 9.77
ss_vdda_high  1.744      0.106      0.302          0.190        634           3.30 / 9.33
sf_vdda_high  1.744      0.093      0.265          0.167        769           2.60 / 7.29
ss_vdda_low   1.731      0.105      0.287          0.188        679           4.36 / 13.7
sf_vdda_low   1.732      0.093      0.257          0.165        797           3.30 / 9.99
============  =========  =========  =============  ===========  ============  ===========

The header switches over in the right order at every crossing (make-before-break 185 to 513 ps,
blk_hdr), and MH stays far below its 8 ohm budget.

Row current
-----------

blk_row runs the row through kw_ctrl's sequence as the channel decks do: a normal write and read
of P = 0x5A3C, test raised 300 ns before twr, then the test write of ~P for 75 clk cycles (1.5
us) with IWLT sunk by kw_bias, and a read of ~P once test has fallen. The row is fed through a
copy of kw_ivs's RS and the real kw_hdr, so V(RS) follows the res corner. A run fails with no
figure when a cell has not flipped by the end of the test write or reads back wrong. It repeats
the sequence at 0, 10, 20 and 50 mV of shift, and prints the peak current and V(RS) beside the
level each is held to (550 uA and 110 mV). G x V(RS) uses G of the same crossing's blk_ivs run.

============  ==========  ========  ===========  ===========  ============  ==========
Crossing      Peak row    Peak      G x V(RS),   Slope,       Last flip     Word-line
              current,    V(RS),    mV           % per 10 mV  after twr,    ramp, V/us
              uA          mV                                  us
============  ==========  ========  ===========  ===========  ============  ==========
slow_cold     193.2       37.5      65           2.60         1.09          0.76
fast_hot_low  333.8       67.7      117          1.99         0.51          1.50
fast_cold     615.8       90.5      158          0.49         0.48          1.85
tt_rc_wcs     345.1       78.4      136          1.68         0.92          0.93
tt_rc_bcs     361.8       62.2      108          1.75         0.56          1.49
ss_vdda_high  379.6       73.7      129          1.61         1.16          0.81
sf_vdda_high  503.5       85.9      150          1.31         0.84          1.20
============  ==========  ========  ===========  ===========  ============  ==========

Every cell flipped and read back at every crossing and shift, the last one at most 1.16 us into
the 1.5 us write. The slope is the fall of the peak current from 0 to 10 mV. The ramp is taken
from 10 to 50 % of VDDA. At the tt corner of ``benches/blocks.toml`` the same bench gives 353.1
uA, 70.4 mV and 1.68 % per 10 mV (``signoff sim benches/blocks.toml blk_row --corner tt`` on the
bench of 6702361).

Levels on the VDDM side
-----------------------

The tracking error is the largest of the 60, 120 and 200 mV captures (budget 1 %), and the held-
fraction spread is taken over the same three captures (budget 0.2 %). The overshoot on the release
of PD_RST has a 0.5 mV budget. The droop is HOLD's drift over the 40 us window after a 120 mV
capture (budget 1 mV).

============  ====================  =========  ==========  ============  =========  ==========
Crossing      VCO at HOLD - VZ =    Tracking   Held        Overshoot     Droop, mV  ISNK, uA
              0 / 100 / 200 mV,     error, %   fraction    on release,   (droop)    (blk_bias)
              MHz (blk_vco)         (blk_pkd)  spread, %   mV (blk_pkd)
                                               (blk_pkd)
============  ====================  =========  ==========  ============  =========  ==========
slow_cold     4.4 / 95.0 / 164.2    1.44       0.12        0.28          0.02       7.27
fast_hot_low  8.3 / 131.1 / 259.3   0.80       0.94        0.87          0.32       10.35
fast_cold     8.2 / 143.1 / 297.6   0.74       0.52        0.50          0.21       12.81
tt_rc_wcs     4.9 / 90.9 / 174.6    1.15       0.46        0.46          0.07       8.38
tt_rc_bcs     7.4 / 141.2 / 264.2   0.84       0.59        0.57          0.09       11.07
ss_vdda_low   4.2 / 95.8 / 178.3    1.14       0.08        0.28          0.03       9.02
sf_vdda_low   5.8 / 114.6 / 225.7   1.00       0.14        0.37          0.12       10.87
============  ====================  =========  ==========  ============  =========  ==========

Whole channel at the supply crossing
------------------------------------

chan sweeps the shift from 0 to 100 mV in 10 mV steps at VDDA 1.32 V with VDDM 1.08 V and -20 C
(the design review, case R22). Both corners ran all 11 shifts without a voided transient, and
the row flipped in every one. shift20 must be at least 1 % and monotonic at least 0 %. The held
fraction is (HOLD - VZ)/(VIV - VZ), and "passed at 50 mV" is the relative change of HOLD - VZ
over that of V(RS) between 0 and 50 mV.

============  ========  =========  ============  =============  ============  ========  ========
Crossing      shift20,  monotonic  V(RS) peak    HOLD at 0 /    Held          Held      Passed
              %         (smallest  at 0 /        100 mV, V      fraction      spread,   at 50 mV
                        step), %   100 mV, mV                                 %
============  ========  =========  ============  =============  ============  ========  ========
ss_vdda_high  2.43      1.01       75.1 / 63.0   0.219 / 0.198  0.970-0.978   0.77      0.81
sf_vdda_high  2.18      0.68       87.4 / 76.1   0.246 / 0.226  0.975-0.984   0.95      0.77
============  ========  =========  ============  =============  ============  ========  ========

The VCO runs at 119.2 MHz fresh and 104.0 MHz at 100 mV at ss_vdda_high, and at 180.0 and 160.6
MHz at sf_vdda_high. The bias core carries 3.51 and 4.35 uA.

Results
-------

**The supply crossing holds.** V(RS) peaks at 75.1 mV (ss) and 87.4 mV (sf) in chan, and blk_row
agrees within 2 % (73.7 and 85.9 mV). That is about half the 160 mV that the architecture
estimated for this crossing, and inside the 110 mV level. HOLD tops at 0.219 and 0.246 V, well
below the 0.33 V top, so nothing clips. shift20 (2.43 and 2.18 %) and monotonic (1.01 and 0.68
%) meet the specification there.

**The capture criterion is missed at the supply crossing.** The held fraction spreads 0.77 % (ss)
and 0.95 % (sf) over the sweep against the plan's 0.5 %, and the chain passes 0.81 and 0.77 of
V(RS)'s relative change at 50 mV against 0.9 to 1.1. These misses match those at the sign-off
corners (up to 1.33 % and down to 0.83).

**The row's peak current leaves kw_ivs's stepped range at fast_cold.** The row draws 615.8 uA
there, above the 550 uA to which blk_ivs steps kw_ivs and above the 531 uA recorded at the fast
corner. V(RS) is 90.5 mV and G x V(RS) is 158 mV, inside the 0.2 V signal range on the line
through blk_ivs's two points, but kw_ivs itself was not run at that current. At the same
crossing the peak falls only 0.49 % for the first 10 mV, against 1.22 % per 10 mV on average from
0 to 50 mV (615.8 to 578.4 uA).

**kw_pkd misses its budgets at several crossings.** The tracking error is above 1 % at slow_cold
(1.44 %), tt_rc_wcs (1.15 %) and ss_vdda_low (1.14 %), and at the budget at sf_vdda_low (1.0005
%). The held-fraction spread is above 0.2 % at fast_hot_low (0.94 %), tt_rc_bcs (0.59 %),
fast_cold (0.52 %) and tt_rc_wcs (0.46 %). The overshoot on release is above 0.5 mV at
fast_hot_low (0.87 mV), tt_rc_bcs (0.57 mV) and fast_cold (0.503 mV). The droop stays within 1
mV everywhere (0.32 mV at most). These are schematic figures of the present kw_pkd. Its extracted
netlist misses the tracking and held-fraction budgets at the sign-off corners too.

**kw_vco leaves the 50 to 300 MHz range at zero signal.** With HOLD at VZ the VCO runs at its
floor current, 4.2 to 8.3 MHz (4.4 to 6.3 % of the frequency at 100 mV), at every crossing. A
floor of at most 10 % of the control current (kalagewatch: architecture and budgets, Budgets)
cannot meet a 50 MHz minimum there, so the range holds only over the signal. Within the signal
it is missed once: 46.6 MHz at 50 mV at tt_rc_wcs. The highest frequency is 297.6 MHz at
fast_cold and 200 mV, inside 300 MHz. The frequency is least proportional to HOLD - VZ at
slow_cold (prop_ratio 0.82, linearity error 11.3 %).

kw_ivs, kw_hdr and kw_bias keep working at every crossing. At tt_rc_wcs, where RS is at its
largest, VIV would be 0.225 V above VZ at 550 uA, but the row peaks at 345.1 uA there, so G x
V(RS) is 136 mV and stays inside the 0.2 V range. At slow_cold the row reads back correctly, but
a high output has reached only 0.71 V of the 1.08 V supply when it is sampled 2.2 ns after SAE
rises.

Not run
-------

The whole channel ran at the two crossings of the supply case only, and top was not run at any
crossing. The VDDM benches were not rerun where VDDA alone is raised, nor blk_row where VDDA
alone is lowered, because those runs would repeat slow_cold or the sf corner. The block benches
ran on the schematic netlists, not on the extracted kw_ivs and kw_pkd.
