Crossing runs
=============

The five sign-off corners move process, supply and temperature together, and VDDA follows VDDM.
The crossings pull them apart: slow and cold, fast devices hot at the low supply, fast and cold
for the VCO's highest frequency, VDDA 0.24 V above and below VDDM at -20 C, and typical
transistors against slow and fast passives. Each block bench is run once at each crossing where
it applies, outside CI, and a block that stops working or misses its budget there must be mended
and kept as a row, or listed in ``signoff/pending``.

Every figure below is from the schematic netlists (``make crossings`` on the commit that added
the target, ``build/crossings/table.txt``). A figure is named by its bench, given in the column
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

You start every run with::

    make crossings

The target builds the netlists and calls ``signoff sim benches/crossings.toml BENCH --corner
CROSSING`` for each of the 53 runs, one at a time on one core. Each run has its own folder,
``build/crossings/BENCH/CROSSING``, with signoff's output and exit status beside it, so no run
overwrites another. ``scripts/crossings.py`` then reads every run's ``run.log`` and writes one
table, a block per bench with a column per crossing. It exits non-zero when a log is missing,
when a log holds no figure, or when signoff voided the run, and lists those runs at the end. The
whole target took about 32 minutes on a shared machine. ``make crossings CROSS_ROW=`` leaves the
blk_row runs out.

Levels on the VDDA side
-----------------------

kw_ivs is stepped to 550 uA, above the largest row peak recorded so far (531 uA at fast, in the
Levels section of the project overview). The current at which VIV would reach the 0.33 V top of
the slow cold levels (kalagewatch: architecture and budgets, Levels) is read from a line through
the run's VIV at 0 and 550 uA, and is an extrapolation beyond 600 uA.

============  =========  =========  =============  ===========  ============  ===========
Crossing      G          VZ, V      VIV at 550 uA  G x V(RS)    VIV = 0.33 V  MH / MS
              (blk_ivs)  (blk_ivs)  V (blk_ivs)    at 550 uA,   at, uA        on, ohm
                                                   V (blk_ivs)  (blk_ivs)     (blk_hdr)
============  =========  =========  =============  ===========  ============  ===========
slow_cold     1.731      0.106      0.286          0.188        681           4.36 / 13.7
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

Levels on the VDDM side
-----------------------

The tracking error is the largest of the 60, 120 and 200 mV captures (track_err_pct, budget 1
%). The droop is HOLD's drift over the 40 us window after a 120 mV capture.

============  ====================  =========  ============  =========  ==========
Crossing      VCO at HOLD - VZ =    Tracking   Overshoot     Droop, mV  ISNK, uA
              0 / 100 / 200 mV,     error, %   on release,   (droop)    (blk_bias)
              MHz (blk_vco)         (blk_pkd)  mV (blk_pkd)
============  ====================  =========  ============  =========  ==========
slow_cold     4.4 / 95.0 / 164.2    1.91       0.26          0.07       7.27
fast_hot_low  8.3 / 131.1 / 259.3   1.11       2.60          1.21       10.35
fast_cold     8.2 / 143.1 / 297.6   0.77       3.65          0.80       12.81
tt_rc_wcs     4.9 / 90.9 / 174.6    1.37       0.92          0.24       8.38
tt_rc_bcs     7.4 / 141.2 / 264.2   1.06       2.08          0.33       11.07
ss_vdda_low   4.2 / 95.8 / 178.3    1.10       1.33          0.05       9.02
sf_vdda_low   5.8 / 114.6 / 225.7   0.79       2.41          0.43       10.87
============  ====================  =========  ============  =========  ==========

Failures
--------

**blk_row gives no row current at any crossing.** The bench's test write lasts 60 ns (word line
input from 12 to 72 ns), but kw_wldrv's test-mode word line now ramps at about 1 V/us (the
sizing note on its ramp cap), so the word line does not reach 10 % of VDDA before the write ends
and no cell flips. At slow_cold, tt_rc_wcs and ss_vdda_high the run stops with "word line never
reached 90 % in the test write". At fast_hot_low, fast_cold, tt_rc_bcs and sf_vdda_high it
completes, but every cell reads back wrong (read_errors = 16), the peak current is 0.03 to 1.7
uA, and the ramp it prints is that of the later normal read. The same bench stops with the same
message at the tt corner of ``benches/blocks.toml``, so the fault is the bench's, not the
crossing's. Until the bench is mended, the row's peak current, and with it V(RS), is not known
at any crossing.

**The supply crossing (VDDA 1.32 V, VDDM 1.08 V, -20 C) is not closed.** kw_ivs itself stays
within its levels there: at 550 uA, G x V(RS) is 0.190 V at ss_vdda_high and 0.167 V at
sf_vdda_high, and VIV would reach 0.33 V only at about 634 and 769 uA (about 125 and 134 mV
across RS). The architecture estimates a V(RS) of about 160 mV at this crossing (kalagewatch:
architecture and budgets, Levels), which would put VIV near 0.39 V and clip HOLD. Which holds
depends on the row current that blk_row could not give.

**kw_pkd misses its budgets at most crossings.** The droop is 1.21 mV at fast_hot_low, above the
1 mV budget. The tracking error is above 1 % at slow_cold (1.91 %), tt_rc_wcs (1.37 %),
fast_hot_low (1.11 %), ss_vdda_low (1.10 %) and tt_rc_bcs (1.06 %), and the overshoot on the
release of PD_RST is above 0.5 mV at every crossing except slow_cold (up to 3.65 mV at
fast_cold). None of this is new at the crossings: the sign-off corners, run with ``signoff sim
benches/blocks.toml blk_pkd --corner C``, give a tracking error of 1.08 to 2.29 %, an overshoot
of up to 4.44 mV, and a droop of 1.35 mV at fast.

These kw_pkd figures belong to the peak detector that was in the tree when the crossings ran.
It was replaced afterwards by the current kw_pkd (a current-mode OTA output and a charger stack
with a standing current), whose blk_pkd runs at the five sign-off corners give a tracking error
of 0.87 to 1.52 %, a held-fraction spread of 0.03 to 0.23 %, an overshoot of at most 0.28 mV and
a droop of 0.41 mV at fast (schematic). The crossings were not rerun on it.

**kw_vco leaves the 50 to 300 MHz range at zero signal.** With HOLD at VZ the VCO runs at its
floor current, 4.2 to 8.3 MHz (4.4 to 6.3 % of the frequency at 100 mV), at every crossing. A
floor of at most 10 % of the control current (kalagewatch: architecture and budgets, Budgets)
cannot meet a 50 MHz minimum there, so the range holds only over the signal. Within the signal
it is missed once: 46.6 MHz at 50 mV at tt_rc_wcs. The highest frequency is 297.6 MHz at
fast_cold and 200 mV, inside 300 MHz. The frequency is least proportional to HOLD - VZ at
slow_cold (prop_ratio 0.82, linearity error 11.3 %).

kw_ivs, kw_hdr and kw_bias keep working at every crossing. At tt_rc_wcs, where RS is at its
largest (231 ohm), VIV is 0.225 V above VZ at 550 uA, beyond the 0.2 V signal range. The row
peaked well below that current at tt before its ramp was slowed (338 uA, in the Levels section
of the project overview), so this is likely no failure, but it can be confirmed only once
blk_row works again.

Not run
-------

The whole channel (chan, top) was not run at the crossings. The VDDM benches were not rerun
where VDDA alone is raised, nor blk_row where VDDA alone is lowered, because those runs would
repeat slow_cold or the sf corner. Apart from kw_pkd, no block or bench changed after these runs,
so every other failure above still stands.
