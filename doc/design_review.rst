Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete
cases through it by reading. A second reading of the plan added cases C1 to C4. Each finding
below is kept with its severity, the fix taken and the test or run that covers it. Where the
covering run is not built yet, the item is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A resistor-loaded nMOS pair with its gates at VDDA leaves saturation after about 0.3 V
       of drain swing, so its gain at the peak is about 1.5 and the chain gives 0.5 to 1.4 %
       per 20 mV.
     - blocks shift20
     - Proportional, ground-referenced I-V stage: a pMOS common-gate pair reads both ends of
       RS through rsil R_G and its difference current flows into R_OUT, so
       VIV = VZ + G x V(RS). The VCO takes HOLD - VZ.
     - blk_ivs at every corner (gain 1.73 to 1.74); chan (shift20)
   * - R2
     - VIV and HOLD near VDDA do not fit the VDDM-fed stages at 1.08 V, -20 C, and clip when
       VDDA is 0.24 V above VDDM.
     - blocks shift20 at slow
     - Ground-referenced levels (VZ about 0.1 V, signal up to 0.2 V above it), pMOS-input OTA
       and V-to-I.
     - Level table in the README from blk_ivs and blk_vco; the VDDA/VDDM crossing run is
       listed as pending
   * - R3
     - The sensitivity budget left out the rail's degeneration by RS and MS and the opposite
       pull-up's current at the flip.
     - costs 30 % of the margin
     - Budget taken from the RS current at the peak with both inverters present;
       R_on(MS) at most 20 ohm; I_min at most 10 % of I_ctrl.
     - blk_row prints the peak current and its slope per 10 mV at every corner; chan
   * - R4
     - Dropping en right after the clk-domain window stops the VCO before the close reaches
       its domain, so done never returns or a runt edge corrupts the count. A stopped VCO
       hangs the same way.
     - blocks function_corners
     - The sequencer waits for the close to come back from the VCO domain with the VCO
       running; time-out of win_cycles + 64 cycles with error; window clamped to 16 cycles;
       asynchronous reset in the VCO domain; start while busy ignored; reset returns to idle.
     - tb/kw_ctrl_tb.sv (short window, stopped VCO, reset mid-measurement, start while busy);
       top at every corner
   * - R5
     - Resetting HOLD to VSS with an unlimited charger overshoots by 50 to 200 mV and fights
       the reset switch.
     - blocks shift20 and monotonic at fast
     - Charger in series with a bias-fed limit; its gate held off during PD_RST; PD_RST
       released at least 20 ns before the write.
     - blk_pkd (step, overshoot, droop); pkd_loop at every corner; chan (monotonic)
   * - R6
     - A stale or model-derived calibration constant stacks with drift and mismatch to
       18 to 20 mV.
     - blocks read50
     - S27 from the typical, nominal transistor chain by ``make calibrate``, committed with its
       generator; the cal bench recomputes it in every run.
     - cal at tt (row cal_fresh, at most 2 %); read
   * - R7
     - Integer counts in a 2 us window quantise to 5.6 mV of shift.
     - costs read50 margin
     - Benches take the mean frequency from the first and last VCO edges in the window; the
       product window is 40 us by default.
     - chan, read and ripple use ``scripts/kwmeas.py``; the logic bench around the model is
       pending
   * - R8
     - The planned runs exceed the CPU budget.
     - costs CI time
     - Short transients sized from the measured frequency; 2 us windows only in top.
     - Wall time of the CI run, recorded in the README
   * - C1
     - One S27 from the typical chain at 1.20 V reads 50 mV as about 38 mV at ff, 1.32 V,
       85 C and about 70 mV at slow, 1.08 V, -20 C, because the slope changes with process
       and supply and the fresh count removes only the offset.
     - blocks read50 away from tt
     - Not fixed yet. A per-die sensitivity calibration at 27 C with a simulated supply
       correction is needed, and read50 must then run at all five corners.
     - Listed in ``signoff/pending``
   * - C2
     - The ripple bench ran one ripple phase, but the peak detector captures the ripple at
       one instant; a bench whose ripple crosses zero at the capture passes by chance.
     - blocks ripple
     - The ripple bench runs two phases 90 degrees apart, referred to the time at which the
       peak is captured, and reports the root sum of squares of the two frequency errors.
     - ripple at every corner
   * - C3
     - With test still high during the window, a later array write raises HOLD to an unaged
       peak and the reading goes to about 0 mV.
     - blocks read50 in the product
     - The sequencer drops test after the peak has settled and before the window opens,
       with en kept high. The array must not be accessed while test is high.
     - tb/kw_ctrl_tb.sv checks that test is low during the window; top restores the pattern
       after done
   * - C4
     - The fresh count is valid only for the pattern it was taken with; a fresh count taken
       with the other pattern measures the other 16 pull-ups and shows a false shift of
       about 9 mV (1 sigma).
     - blocks read50 in the product
     - The fresh count is defined for the same row and held pattern as well as temperature,
       supply and window, and the memory controller must store and load it by pattern. A
       bench with a changed pattern is not built yet.
     - Listed in ``signoff/pending``
