kalagewatch datasheet
=====================

kalagewatch measures the NBTI drift of the pull-up devices of one 16-cell row of a frame-buffer
SRAM on IHP SG13G2 (sg13_lv, 1.08 to 1.32 V, -20 to 85 C). With test high the row's supply
current flows through a sense resistor while the row is written with the complement of the data
it held. The peak of that current, which the aged pull-ups set, is held on a capacitor and turned
into a frequency. The logic counts the frequency in a gated window and subtracts the fresh count
of the same die, row and held pattern, taken at the same temperature and supply.

Operation
---------

A measurement is started with ``start`` and runs without further control. The cycle counts are
kw_ctrl's defaults at a 50 MHz clk.

1. ``en`` rises and the bias settles (50 cycles).
2. ``test`` rises. The steering switch MS turns on before the header MH turns off, so the array
   rail is fed from VDDA through RS (10 cycles).
3. ``pd_rst`` resets HOLD to VSS (3 cycles) and is released 2 cycles before the write.
4. ``twr`` asks the memory controller for the test write of the complement (75 cycles). In test
   mode the word line rises at about 1 V/us from a bias current, so each stressed pull-up fights
   its access device quasi-statically, and the row current tops 0.5 to 1.1 us after the write
   starts, when the cells flip. The VCO's ring is held still (``run`` low) during the capture.
5. After 5 cycles ``test`` falls, and one cycle later ``run`` releases the ring. The array must
   not be accessed while ``test`` is high, and HOLD keeps the peak.
6. One cycle later (two to four VCO periods) the window opens for ``win_cycles`` clk cycles (at
   least 16). The counter runs in the VCO domain behind a two-flop synchroniser.
7. The sequencer waits for the close to return from the VCO domain, registers ``count`` and
   ``delta = count - fresh``, and drops ``run`` and ``en``. A VCO that stops ends the measurement
   ``win_cycles + 64`` cycles after the window opened, with ``error`` set and ``count`` and
   ``delta`` cleared.

The memory controller then reads the row back (it must hold the complement), writes the held
pattern back and reads it. The fresh count must be stored by row and by held pattern, because
each pattern stresses a different set of 16 pull-ups. A fresh count is valid only for the row,
held pattern, temperature, supply and window it was taken with. A fresh count taken with the row
holding ~P and loaded for a measurement with P held reads an unaged die as shifted by 11.3 mV rms
(-11.2 to +20.7 mV over five mismatch samples at tt and 27 C, ``make c4`` on ae6505b), because
the pull-ups' mismatch no longer cancels.

Calibration and reading
-----------------------

Each die is calibrated once at 27 C with both supplies at 1.20 V. You take the fresh count
``N0`` and the count ``NV`` with the array supply VDDA lowered by 30 mV, and form the die's
sensitivity to its array supply, ``S_V = (N0 - NV) / N0 / 30 mV``. The die's sensitivity to a
pull-up shift is ``S_die = k x S_V``, where ``k`` is the ratio of the two sensitivities on the
typical chain. A reading at any temperature and supply is

``shift = -(delta / fresh) / (S_die x r(VDDA))``

with ``r(VDDA)`` the sensitivity at the reading's array supply relative to 1.20 V, linear
between the committed points at 1.08 and 1.32 V. ``k`` and ``r`` are written by
``make calibrate`` to ``cal/kcal.inc`` from the cal bench at tt. The capture noise of N0, NV and
the stored fresh count stays in every reading taken with them, so averaging readings does not
remove it (see Noise).

The calibration assumes that the stressed pull-ups of the row shifted alike. When the cells age
unevenly, a reading is weighted toward the most-aged pull-ups rather than averaged over the row.
At tt and 27 C, four of the 16 cells at 100 mV with the rest fresh read 89.6 mV, and one cell at
100 mV reads 30.0 mV (``make uneven`` on the benches of 128e4e2). You should therefore take a
reading as the shift of the row's few weakest pull-ups, which set its write margin, and not as
its mean shift.
The document "Uneven aging" gives the other cases.

The factor k changes with process, because the array-supply step also moves the unaged
opposite pull-up, the driven bit line and the access device. The cal bench at each corner's
process, at 27 C with both supplies at 1.20 V, under the channel's step control, gives the
table below: the tt column is the cal run at tt of 6f91e25, from which ``make calibrate`` wrote the
committed k, and which the clean-clone CI of 6f91e25 repeated with the same figures; the other
four are ``signoff sim signoff/kalagewatch.toml cal --corner slow,fast,sf,fs --at
supply_runs=0`` on the benches of 128e4e2, with gear integration, and were not run again
(extracted kw_ivs and kw_pkd in all). signoff gives no figure for those four, because the deck
sets 27 C against each corner's own temperature; their figures were read from the runs' logs with
``scripts/kwmeas.py``'s sensitivity, the formula of ``scripts/post_cal.py``. None of the five
stopped.

.. list-table::
   :header-rows: 1

   * - Process
     - tt
     - ss
     - ff
     - sf
     - fs
   * - f at 0 mV, MHz
     - 138.16
     - 95.23
     - 193.99
     - 142.72
     - 130.74
   * - Shift sensitivity, %/mV
     - 0.1561
     - 0.1675
     - 0.1489
     - 0.1418
     - 0.1689
   * - Array-supply sensitivity, %/mV
     - 0.2276
     - 0.2440
     - 0.2165
     - 0.2234
     - 0.2315
   * - k
     - 0.686
     - 0.686
     - 0.688
     - 0.635
     - 0.730

The committed k is the typical one, so a die at the sf process reads 7.4 % low and one at the fs
process 6.5 % high, while ss and ff read within 0.4 %. The spread is larger than the plan's
5 %. The read bench judges the result at every corner (read50_corners): at sf a 50 mV shift
reads 46.3 to 46.6 mV over -20 to 85 C, at fs 51.2 to 53.1 mV (clean-clone CI of 6f91e25).
On the chain before kw_pkd's loop-margin repair, a k fitted over the five corners on the die's
own sensitivity to a 30 mV step up of VDDA held the corners within 4.3 % but missed tt mismatch
samples by up to 19 %, so the single typical k is kept.

Noise
-----

The noise is an estimate from small-signal ``.noise``, because ngspice has no periodic
noise analysis and its devices are silent in transient. You run it with ``make noise``, which
runs ``benches/noise.sp`` at tt and 27 C with kw_ivs and kw_pkd extracted from their layouts
and the other blocks as schematics (``benches/noise.toml``). The deck biases two copies of the monitor. The first sits
at the top of the test write, with V(RS) at 72.2 mV and the peak loop tracking while it charges
C_H. The second sits in the counting window, with test low, HOLD held at the captured level and
the ring still, so that the V-to-I has an operating point.

The capture term is the noise of HOLD while the loop tracks, integrated from 1 Hz to 1 GHz,
because the held sample keeps whatever noise HOLD carried when the charger turned off. The
loop's closed-loop bandwidth (HOLD over VIV) is 38.8 MHz and 90 % of the variance lies below it,
so the band covers it with margin. VZ is left out of the capture, because it stays live during
the window and is averaged there. The count term is the noise of VZ and of the VCO's V-to-I,
referred to HOLD at the ring's control node NC, up to 12.5 kHz, which is 1/(2T) for the 40 us
product window. Both terms are converted with the chain's sensitivity at tt from chan (clean-clone
CI run of 6e12f07). HOLD - VZ of 124.8 mV at 0 mV and f falling from 138.2 to 116.3 MHz over
100 mV give 0.198 mV of HOLD - VZ and 0.219 MHz per mV of shift. The VCO's minimum current makes
the first figure slightly low, so the estimate errs high.

.. list-table::
   :header-rows: 1

   * - Term, one count
     - At HOLD, uV rms
     - Shift, mV rms
   * - Capture, HOLD while tracking, 1 Hz to 1 GHz
     - 593
     - 3.00
   * - Count, VZ and V-to-I over the 40 us window, 1 Hz to 12.5 kHz
     - 121
     - 0.61
   * - Total, rms sum
     - 605
     - 3.06
   * - kT/C of C_H (1.02 pF), floor for comparison
     - 64
     - 0.32
   * - Quantisation, 1 LSB in 40 us, kept apart
     -
     - 0.114

These figures are from ``make noise`` on c00b5d0 and give the noise of one count. One count alone
is three times the plan's budget of 1 mV rms for a whole reading, and the capture sets it. VIV's
own noise within the loop's bandwidth is 470 uV, from kw_ivs's resistors and devices, and kw_pkd
and the bias add the rest, so HOLD carries nine times the kT/C of C_H. Flicker noise adds 113 uV
at HOLD per decade at the low end (1 to 10 Hz), which is 0.57 mV of shift for each decade further
down. At pkd_loop's 75 nA of charge the capture is 584 uV. Taking HOLD - VZ as one output gives
664 uV, because it also counts VZ's wideband noise, which the window averages.

The estimate leaves out the row's own current noise (an ideal current sets V(RS)), the supplies'
noise, any correlation between the terms, and the ring's own jitter, which ``.noise`` cannot see
because the ring switches. 1 LSB is one VCO period (7.2 ns at tt) of timing error accumulated over
the window. The other corners were not run.

A reading holds four counts, each with a capture of its own: N0 and NV of the calibration, the
stored fresh count and the aged count. The fresh and aged counts enter ``delta / fresh`` directly.
N0 and NV enter through S_V, and the 30 mV step changes f by 6.8 % at tt (0.2276 %/mV), so their
relative noise enters S_V about 15 times larger. To first order, with every count carrying the
3.06 mV of the table above and the captures independent, the fresh and aged counts give sqrt(2) x
3.06 = 4.3 mV rms. S_V carries sqrt(2) x 3.06 mV x k / 30 mV = 9.9 % rms, with k = 0.686, and that
term grows with the shift that is read. S_V and k are those of the cal run of ``make calibrate``
(Calibration and reading).

.. list-table::
   :header-rows: 1

   * - Term, one capture a count
     - 50 mV reading, mV rms
     - 5 mV reading, mV rms
   * - Fresh and aged counts
     - 4.3
     - 4.3
   * - N0 and NV through S_V
     - 4.9
     - 0.49
   * - Total, rms sum
     - 6.6
     - 4.4
   * - Part that stays with the die (N0, NV, fresh count)
     - 5.8
     - 3.1
   * - Budget of the plan
     - < 1
     - < 1

Only the aged count's part changes from one reading to the next. The rest stays in every
reading of that die at that temperature and supply until N0, NV or the fresh count is taken
again. At 5 mV the fresh and aged counts alone exceed the 2 mV of the stretch row, which the
read bench judges on transients without device noise (row read5).

You can lower the part that stays by taking N0, NV and each fresh count as the mean of 16
measurements. By the same arithmetic it then falls to 1.45 mV rms at 50 mV and 0.77 mV rms at
5 mV, a single reading is 3.4 and 3.2 mV rms, and the mean of 16 readings is 1.6 and 1.1 mV rms.
These figures hold for the white part of the noise. Flicker noise is shared by counts taken
close together and does not average. ``make noise`` gives only its 1 to 10 Hz decade, so how
much of the 593 uV fails to average over 16 measurements was not estimated.

Logic ports
-----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - Sequencer clock, 50 MHz
   * - rst_n
     - in
     - Asynchronous reset, active low, in both clock domains
   * - start
     - in
     - Starts a measurement; ignored while busy
   * - win_cycles[11:0]
     - in
     - Window length in clk cycles, clamped to at least 16
   * - fresh[15:0]
     - in
     - Fresh count of this row and pattern
   * - vco
     - in
     - VCO_OUT of the monitor
   * - en, test, pd_rst, twr, run
     - out
     - Monitor enable, test mode, peak-detector reset, test-write strobe, ring release
   * - busy, done, error
     - out
     - Status
   * - count[15:0], delta[16:0]
     - out
     - Window count and signed difference from the fresh count

Changes from the published 65 nm design
---------------------------------------

The published write-current sensors ("SRAM-based NBTI/PBTI sensor system design", Qi et al.;
"On-chip aging sensor to monitor NBTI effect in nano-scale SRAM", Ceratti et al.) sense a short
write-current pulse on the array supply. The blocks here differ as follows.

.. list-table::
   :header-rows: 1

   * - Block
     - Change
     - Reason
   * - kw_wldrv
     - In test mode the word line rises at about 1 V/us from a bias current (IWLT/16 into a
       20 x 20 um cap_cmim).
     - The fight becomes quasi-static, so the sensed peak is the pull-up's current at the trip
       point, and the chain needs tens of MHz instead of resolving a 100 ps pulse that the rail
       decoupling would filter.
   * - kw_hdr
     - A large pMOS header and a pMOS steering switch with make-before-break drivers, and
       2.4 pF of MIM decoupling on the array rail.
     - The header keeps normal writes within 10 mV of drop; the slow word line lets the
       decoupling stay without diluting the signal.
   * - kw_ivs
     - An rsil sense resistor read by a pMOS common-gate pair whose difference current flows
       into an rsil load, with a replica giving the zero level VZ.
     - A ground-referenced, proportional output fits the 1.08 V monitor supply at -20 C and
       makes the relative frequency change equal to the relative current change.
   * - kw_pkd
     - A pMOS-input OTA with a current-mode output drives a pMOS charger stack that carries a
       standing current; the cap_cmim hold capacitor is reset through a T-switch whose middle
       node follows a buffered HOLD; a stacked pMOS switch gates the block's supply.
     - The standing current keeps the loop fast at the small charge current of a slow ramp's
       top, and the T-switch keeps the reset switch's leakage off HOLD over a 40 us window.
   * - kw_vco
     - A degenerated pMOS V-to-I comparing HOLD with VZ drives a five-stage current-starved
       ring whose first stage is a NAND with ``run``; a pMOS supply switch gates the block.
     - A frequency output is counted digitally, and the difference input cancels VZ. The ring
       is held during the capture, so it does not ride on VDDM or HOLD while the peak is
       taken.
   * - kw_bias
     - A constant-gm beta multiplier with start-up and enable.
     - One reference for every block; all currents stop when the monitor is gated.
   * - kw_bitcell
     - The project's own 6T cell, cell ratio 1.2 and pull-up ratio 0.5.
     - Matches the published ratios without copying the kit's cell.
