Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete
cases through it by reading. A second reading of the plan added cases C1 to C4. Findings R9 to
R20 and R26 came from a review of the first whole-channel cut, read as netlists and waveforms with
short transients at four corners, R21 to R25 from a review of the revised plan, and R27 to R33
from a review of the channel benches, their numerics and their cost. Each finding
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
   * - R9
     - With the 30 ns test-mode word-line ramp the row current is a 12 ns sawtooth, and the held value is set by the lag of kw_ivs and kw_pkd (54 of 114 mV held at tt, 0.81 % for 20 mV).
     - blocks shift20, monotonic, read50, ripple, function_corners
     - The word line ramps at about 1 V/us in test mode (IWLT/16 into a 20 x 20 um cap_cmim), so the row current tops about 0.7 us after the write starts. The ring is held by RUN during the capture. kw_pkd was rebuilt as a transconductance loop with a standing-current rectifier.
     - chan at every corner prints V(RS), VIV, HOLD, the held fraction and f per shift; blk_pkd with a slow sawtooth
   * - R10
     - chan and read measured f on a sequence other than kw_ctrl's, so their f(0) did not match top's count.
     - every chain row
     - benches/kw_stim.spice holds kw_ctrl's timing in cycles (bias settle shortened to 10 cycles, see the stimulus); f is taken over eight periods from the window's opening.
     - chan's f(0) against top's fresh count at tt (138.2 MHz, 44.2 counts in 16 cycles, against 43 counted)
   * - R11
     - pkd_loop biased kw_pkd from ideal sinks at one easy point.
     - peak_loop_stability shown at one point
     - kw_pkd biased by kw_bias; the charger's current swept from tracking to 15 uA and VIV over 0.1 to 0.33 V; the worst margin and its point are printed.
     - pkd_loop at every corner
   * - R12
     - top wrote P back before reading, so a test write that did not flip passed.
     - function_corners can pass falsely
     - The row is read back expecting ~P right after the measurement.
     - top at every corner
   * - R13
     - win_cycles changed mid-window, a start edge caught by part of the logic, and a time-out's count leaking into the next reading gave wrong counts or a hung block.
     - wrong counts with no error
     - win_cycles and fresh registered at start, >= compares, error on a full count, start taken from one sampling flop, rst_n through a synchroniser, the VCO domain held in reset while idle.
     - tb/kw_ctrl_tb.sv cases for each sequence (95 checks)
   * - R14
     - The logic bench could not fail on the sequence.
     - logic bench blind to the sequence
     - A monitor of the order and gaps of en, test, pd_rst, twr, run and the window, one pulse each; the count within one edge; delta at fresh = 65535 and 0; the time-out at exactly win_cycles + 64.
     - tb/kw_ctrl_tb.sv; the bench around the model is pending
   * - R15
     - flow_violations can read 0 on a bad route.
     - false flow pass
     - Not fixed yet: the flow bench does not read the violators report or check_setup, and the count's crossing has no datapath-only bound.
     - Listed in ``signoff/pending``
   * - R16
     - P = 0x5A5A is its own bit reversal.
     - a reversed bus passes
     - P = 0x5A3C in every bench, the memory controller and the measurement code.
     - top; chan
   * - R17
     - Per-node off switches left about 25 nA in each block at fast, 85 C.
     - gated_leakage 96 nA
     - One switch on each block's supply: pMOS headers at L = 0.5 um on kw_vco, kw_bias and kw_pkd, a stacked minimum-length footer on kw_ivs (long lv nMOS leak more).
     - leak at fast, 85 C, per block from a transient
   * - R18
     - One S27 from the typical chain cannot read 50 mV at the other corners.
     - read50 away from tt
     - Per-die calibration (case C1).
     - read at every corner
   * - R19
     - Two phases combined by their root sum of squares miss a rectified part.
     - ripple can pass falsely
     - Four phases referred to the cells' flip; the largest error.
     - ripple at every corner
   * - R20
     - bias_startup was shown on stand-in loads on one supply.
     - bias_startup on the wrong loads
     - Each output feeds its real consumer on its real supply; VDDA rising after VDDM is a case; each output is printed against its nominal.
     - start at every corner
   * - R21
     - The VDDA step that calibrates the die also moves the opposite pull-up and everything else on VDDA, so k differs between corners.
     - read50_corners
     - k simulated at the five corners at 27 C with the cal bench; the spread decides whether k must depend on what the die shows.
     - cal at five corners (recorded in the datasheet); read at every corner
   * - R22
     - VDDA 1.32 V with VDDM 1.08 V at -20 C may clip HOLD.
     - shift20 and monotonic at the supply crossing
     - Crossing runs of the block benches and of the whole channel, outside CI. Nothing
       clips there (V(RS) 75.1 mV at ss and 87.4 mV at sf, HOLD 0.219 and 0.246 V), and
       shift20 (2.43 and 2.18 %) and monotonic (1.01 and 0.68 %) are met.
     - make crossings and make crossings-chan, recorded in doc/crossings.rst
   * - R23
     - Leakage next to C_H moves HOLD over the product's 40 us window.
     - read50 at 85 C in the product
     - T-switches keep the reset switch and the rectifier at zero volts; the droop is a project row.
     - droop at fast and fs, 85 C (row pkd_droop)
   * - R24
     - The first capture criterion needed a 7 to 40 us ramp.
     - the capture criterion
     - The held fraction may vary at most 0.5 % over shift and temperature.
     - chan prints the held fraction per shift
   * - R25
     - Per-die calibration and four ripple phases raise the CPU count.
     - CI time
     - f over two periods from the window's second edge, the ring released one cycle before the window, each run's first transient 70 ns into the window, the ripple counted over one ripple period, and the step held short only through the flips (``doc/convergence.rst``). CI still takes longer than its bar (``doc/failures.rst``, "CI time set by the running ring and the bench's own write" and "CI over its 120 minutes on a slower machine").
     - the CI run's wall time and cost table, recorded in the README
   * - R26
     - The channel's operating point did not converge at slow, and one run started from a wrong state.
     - every row at slow
     - The gated blocks' inner supplies start discharged (.ic), and every channel run prints the bias core's current.
     - chan and read at slow print the bias current
   * - R27
     - kw_ivs's pedestal VZ is a copy of kw_bias's core current, which a 20 mV, 10 MHz ripple
       on VDDM moves 1.56 % at sf. kw_pkd holds VIV's crest with that ripple in it while VZ
       stays live over the window, so HOLD - VZ moves about as much as 5 mV of shift.
     - blocks ripple at every corner but tt
     - None merged yet. Four filters of kw_bias's outputs are recorded in
       ``doc/failures.rst`` ("Supply ripple through the bias"); the last one misses at fast.
       The row stays in ``signoff/pending`` with its figures.
     - ripple at every corner, with its floor (R28)
   * - R28
     - The ripple figure could not be told from numerics: the bench ran its own 1 ns step,
       settled the bias 10 cycles where kw_ctrl uses 50, and had no flip or bias check.
     - ripple figure not trustworthy
     - The bench runs the channel's step control (``benches/kw_tran.ctl``) and the
       controller's 50-cycle settle (``benches/kw_stim.spice`` now follows kw_ctrl's
       BIAS_CYCLES; HOLD - VZ at tt moved 0.001 mV and the run's Newton iterations 0.5 %), checks
       all 16 flips and prints the bias current, and runs a zero-amplitude copy at one phase,
       whose change is printed beside the figure as ``floor_mv`` (four phases gave at most two
       waveforms at each corner in the clean-clone CI of aaa3c39).
     - ripple at every corner
   * - R29
     - The ``.noise`` estimate is 3.06 mV rms for one count, mostly kw_ivs's output noise held
       while the peak loop tracks at 38.8 MHz. A reading holds four counts (N0, NV, fresh,
       aged), 6.6 mV rms at 50 mV against the plan's 1 mV.
     - blocks the plan's noise budget
     - None yet. The estimate stays in ``signoff/pending`` as noise_estimate, and the datasheet
       gives the reading's figure.
     - ``make noise`` at tt
   * - R30
     - Only cell 2's flip was checked, so a run in which another cell did not flip could still
       give shift20, monotonic or read50 a figure.
     - could pass a failed test write
     - ``benches/kw_flips.ctl`` checks all 16 storage nodes before and after the test write in
       every measurement of ``kw_measure.ctl`` and in the ripple bench; a run in which any cell
       did not flip gives no frequency. top reads ~P back after the test write, which fails on
       any cell that did not flip.
     - chan, read, ripple, cal (``flips_*`` figures); top (function rows)
   * - R31
     - kw_ivs's current conveyor and kw_vco's V-to-I followers had no loop-gain bench.
     - the specification's stability requirement
     - ``benches/ivs_loop.sp`` breaks kw_ivs at M5's gate and ``benches/vco_loop.sp`` kw_vco
       at the feedback devices' gates (Tian's probes, placed by ``scripts/loop_bench.py`` in the
       extracted or schematic netlist), biased by kw_bias. Rows ivs_loop_stability and
       vco_loop_stability, at least 45 deg at every corner. Worst margins: kw_ivs 77.3 deg
       (fast, 550 uA), kw_vco 48.0 deg (slow, VZ follower at 150 mV), no change needed.
     - ivs_loop and vco_loop at every corner
   * - R32
     - The clean-clone CI took 88 minutes on 8 cores. One chan transient cost about 20000
       Newton iterations, a fifth of its points forced by the 1 ns largest step through quiet
       time and more than half in the running ring.
     - no room for the model bench; a 2-core machine could not land
     - A 10 ns largest step outside the flips, the frequency over four VCO periods instead of
       eight with the run stopped 8.5 periods into the window, the ring released one clk cycle
       before the window, and the first run stopped 100 ns into it instead of 200 ns. When CI
       then ran past 120 minutes on a slower machine: trapezoidal integration with the flips'
       sine at 250 MHz, two kit buffers for the sixteen data pins, f over two periods with the
       first run stopped 70 ns and later runs 5 periods into the window, the ripple floor at
       one phase, top without its write and read of P after the measurement, and cal's row
       before the loop benches' (``doc/failures.rst``, "CI over its 120 minutes on a slower
       machine"). CI still takes longer than 45 minutes (108 minutes in the clean-clone run of
       3079ea0, ``ci_time`` in ``signoff/pending``).
     - the cost table of the README, from the clean-clone CI run
   * - R33
     - Every channel figure is taken from the held value, which moved with the step control
       (HOLD - VZ 124.41 to 125.26 mV, the 50 mV change of f 7.17 to 8.45 % at tt), and at 1 ns
       one sample lumped eight flips into one step and read 50 mV as 72.5 mV.
     - shift20, read50 and k not converged
     - The step control of ``benches/kw_stepctl.spice``: a sine gated on by V(RS) holds the step
       short through the fold and the flips (250 MHz with trapezoidal integration), and copies of the storage nodes, bit lines,
       word line and row rail onto 10 pF let truncation error control see each flip. Its
       convergence is recorded in ``doc/convergence.rst``. kw_pkd's stop holds the same value
       for drops of 0.1 to 10 ns (measured in this review), so it was not changed.
     - ``doc/convergence.rst``; chan, read, cal
   * - C1
     - One S27 from the typical chain at 1.20 V reads 50 mV as about 38 mV at ff, 1.32 V,
       85 C and about 70 mV at slow, 1.08 V, -20 C, because the slope changes with process
       and supply and the fresh count removes only the offset.
     - blocks read50 away from tt
     - Per-die calibration at 27 C and 1.20 V: the die's relative sensitivity to a 30 mV step
       of its array supply, times the factor k of the typical chain, with a supply correction
       for the reading's supply. k and the correction come from ``make calibrate``.
     - read at every corner (rows read50 and read50_corners); cal at tt (row cal_fresh)
   * - C2
     - The ripple bench ran one ripple phase, but the peak detector captures the ripple at
       one instant; a bench whose ripple crosses zero at the capture passes by chance.
     - blocks ripple
     - The ripple bench runs four phases 90 degrees apart, referred to the cells' flip, and
       reports the largest frequency error (R19).
     - ripple at every corner
   * - C3
     - With test still high during the window, a later array write raises HOLD to an unaged
       peak and the reading goes to about 0 mV.
     - blocks read50 in the product
     - The sequencer drops test after the peak has settled and before the window opens,
       with en kept high. The array must not be accessed while test is high.
     - tb/kw_ctrl_tb.sv checks that test is low during the window; top reads the row back only
       after done
   * - C4
     - The fresh count is valid only for the pattern it was taken with; a fresh count taken
       with the other pattern measures the other 16 pull-ups and shows a false shift of
       about 9 mV (1 sigma).
     - blocks read50 in the product
     - The fresh count is defined for the same row and held pattern as well as temperature,
       supply and window, and the memory controller must store and load it by pattern. The
       datasheet states the rule with the measured false shift.
     - ``make c4`` on ae6505b (c4 at tt, 27 C). A die's fresh count under ~P read against P
       held gives +6.41, +20.69, -11.23, -6.61 and +1.64 mV on samples 1, 2, 3, 5 and 6
       (rms 11.3 mV, positive reads aged) and -2.30 mV without mismatch. Sample 4 is voided
       by a 'timestep too small' at the cells' flip in its 20 mV run and stays in
       ``signoff/pending``. Its log gives +42.5 mV.
