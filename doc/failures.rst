Design failures
===============

Each note gives what failed, its cause and the fix. Figures name the bench and corner that
produced them; all are schematic simulations.

Peak detector lags the row's peak
---------------------------------

The first kw_pkd held HOLD about 60 mV below a 20 ns input ramp's peak (blk_pkd, tt), and the
first whole-channel sweep (chan, tt) held only 45 mV of signal where about 120 mV was expected.
The held value then depended on the loop's dynamics instead of the row current, so the sweep
was not monotonic (smallest step -3.1 %) and a 20 mV shift moved the frequency by only 0.94 %.
The cause was a peak-detector loop too slow for the rounded peak of the write current. The fix
raises the loop's speed and the charger's slew within the 40 uA limit; see the second-pass
figures in the README.

Hold droop at the fast corner
-----------------------------

The first kw_pkd let HOLD rise by 66.7 mV over 40 us at ff, 1.32 V, 85 C (blk_pkd, fast),
against a 1 mV budget. The charger's subthreshold current at Vgs = 0 charged C_H while
holding. The fix reverse-biases the charging path while holding.

HOLD charged before the first reset
-----------------------------------

At power-up the peak detector's charger brings HOLD to about 0.86 V before the first PD_RST
(chan and top, tt), so the VCO runs at its highest frequency until the reset. The sequence
always resets HOLD before the test write, so readings are not affected, but the simulation
spends more time on the fast VCO. No fix was made.

Gated leakage at the fast corner
--------------------------------

kw_ivs leaked 46.5 nA and kw_bias 19 nA with EN low at ff, 85 C (blk_ivs, blk_bias, fast),
together more than the 50 nA that the four monitor blocks may draw. The bias outputs sat at the
full supply across wide nMOS mirrors. The fix stacks the mirrors on a footer switched by EN and
lengthens or stacks the gated paths in kw_ivs.

VCO proportionality at the corners
----------------------------------

The first kw_vco's frequency was proportional to HOLD - VZ within 1 % at tt but not at slow
(ratio 0.86) or fast (1.08), with the zero-signal frequency at 9 to 13 % of f(100 mV)
(blk_vco). The follower tails ran short of current at slow, and the difference mirror's
mismatch added to I_min at fast.

Start-up fault not caught at every corner
-----------------------------------------

With the start-up device of kw_bias left unconnected, the beta multiplier stays at zero
current only at slow (start, slow: 1.7e-6 uA). At tt and sf its loop gain near zero current is
above one and leakage starts it (start: 1.91 and 1.68 uA). The start-up circuit stays, because
leakage start-up is not guaranteed over process; the fault is judged where it shows.

Whole-circuit run stopped during the test write
-----------------------------------------------

With ``method=gear`` and ``reltol=1e-4`` the whole-circuit transient stopped with
'timestep too small' 20 ns into the slow word-line ramp (top, tt). The trapezoidal default
runs through, and the bench now fails when ngspice reports an aborted transient.

Channel runs too slow for CI
----------------------------

The first channel sweep took about one CPU second for each nanosecond, because a 20 ps print
step also set ngspice's largest internal step. Benches now use a 0.5 ns print step, and each
transient stops 36 (chan) or 48 (read) VCO periods after the window opens, sized from the
previous shift's frequency.

Sensitivity depends on the integration method
---------------------------------------------

The cal bench at tt gave f(50 mV) = 53.60 MHz with the trapezoidal rule and 54.86 MHz with gear
integration (f(0) 58.20 and 58.19 MHz), so the 27 C sensitivity moved from 0.158 to 0.115 %/mV
(cal, tt). A chain whose held value is set by the row current would not move like this. The
cause is the peak detector's lag: HOLD is captured on the rising edge of a loop that has not
caught up, so the held value depends on fine timing. The benches now use gear integration, and
S27 was recalibrated with it; the fix of the cause is the peak detector's tracking.

Held value set by the stages' lag
---------------------------------

With the 30 ns test-mode word-line ramp the row current rose for about 12 ns and collapsed in
about 2 ns at the flip, so kw_ivs and kw_pkd held 54 mV of a 114 mV peak at tt and a 20 mV
shift moved f by 0.81 % (chan, tt, first cut). The word line now ramps at about 1 V/us in test
mode (IWLT/16 into a 20 x 20 um cap_cmim, kw_wldrv), so the row current tops about 0.7 us
after the write starts and the stages follow it. The VCO's ring is held by RUN during the
capture.

Peak sampled on the time-step grid
----------------------------------

With a 10 ns largest step the row current's top fell on the step grid: V(RS) read 71.40,
70.84, 68.09 and 67.72 mV for 0 to 30 mV of aging and f went up from 20 to 30 mV (chan, tt).
The cells flip within a nanosecond, so the last step before the flip sets the top. The
benches now cap the step at 1 ns. A 2 ns cap gave HOLD within 0.1 % and f within 0.08 % of the
1 ns run, a 10 ns cap 1.4 % lower (chan deck, tt, shift 0).

Loose tolerance stops the run at the flip
-----------------------------------------

With ``reltol=1e-3`` the channel run stopped with 'timestep too small' on VCO_OUT at the
cells' flip (chan deck, tt), although it ran four times faster. The benches keep
``reltol=1e-4`` with gear integration.

VCO periods dominate the run time
---------------------------------

A channel run spends about 100 time points on each VCO period, against about 1.5 points a
nanosecond through the quiet capture (chan deck, tt, 0.6 us of running ring: 7693 of 11000
points). The benches now release the ring two clk cycles before the window, as kw_ctrl does,
and take f over eight periods.

Leakage around kw_ivs's footer
------------------------------

kw_ivs leaked 27.5 nA gated at fast, 85 C, because its off-state pull-downs returned to VSS
and let current run through MN0 around the footer (blk_ivs, fast). The pull-downs and the
enable inverter now return to FOOT, and the footer is a stacked pair of minimum-length
devices, which alone sets the off current (4.8 nA, blk_ivs, fast, from a transient).

Long lv nMOS leak more
----------------------

Halo implants make a long sg13_lv_nmos leak more than a short one at ff, 85 C: 13 nA/um at
L = 0.5 um against 1.9 nA/um at 0.13 um (single device, Vgs = 0, 1.32 V). A long-channel nMOS
footer would have leaked more, so kw_ivs uses a minimum-length stack. The lv pMOS behaves as
expected (4.2, 0.33 and 0.19 nA/um at 0.13, 0.5 and 1 um), so kw_vco, kw_bias and kw_pkd gate
their supplies with a pMOS header at L = 0.5 um, the length with the least off current for a
given on-resistance (about 1465 ohm x um at ss, -20 C).

Magic's generators on small devices
-----------------------------------

Magic's IHP MOS generator draws DRC errors on l = 0.13 um devices of w <= 0.5 um when both gate
contacts are drawn or a guard ring is added, and the drain and source strips of w <= 0.3 um
devices miss Metal1's minimum area (M1.d), with 0.4 um ties missing pSD.k. The small devices in
kw_ivs and kw_pkd are drawn without a ring, with the gate taken out on Metal1, Metal1 laid under
the strips, and ties on a 0.6 um pad. kw_ivs's MOFF1 became 0.5/3.3 um (the same W/L as
0.15/1 um) before the Metal1 fix was found. In kw_pkd, HOLD's first track ran beside D and VIV
(5.4 and 2.5 fF) and the extracted capture error reached 3.09 % at slow; HOLD now runs only beside
VSS and the buffered copy of HOLD (pkd_capture, slow, 1.22 %).

Clock tree after registering the inputs
---------------------------------------

Registering win_cycles and fresh at start raised the clk flops to about 114, and at 100 um
between clock buffers the root drove 16 leaf buffers against the library's fanout limit of 8.
The flow's figure still read 0 violations, because flow_bench.py does not read the violators
report. The clock tree now has a buffer every 40 um and no dummy loads, whose open outputs
broke the 1 fF minimum capacitance.

Start lost after reset
----------------------

A start that rose in the first clk cycle after reset release was lost, because the start
sampling flops were reset high. They now have no reset and sample start during reset too
(tb/kw_ctrl_tb.sv, start held through reset).

Held fraction of kw_pkd varies with the signal
----------------------------------------------

The rebuilt kw_pkd holds within 1.1 to 2.3 % of a 60 to 200 mV sawtooth's top, and its held
fraction spreads 0.09 to 2.85 % over that range, against 1 % and 0.2 % (blk_pkd, every corner).
Offsets of 0.3 to 2.4 mV from Vds mismatch in the pair's mirror and between the charger copy
and the standing sink do not scale with the signal. Cascodes cut the offset but loaded the
rectifier node and raised the overshoot on reset release to 5 to 11 mV, so they were taken
out. A regulated mirror with light rectifier and charger-gate nodes is the fix still needed.

Hold droop from gate current
----------------------------

HOLD rose 1.35 mV over 40 us at fast, 85 C, although T-switches keep the reset switch and the
rectifier near zero volts (droop, fast). An operating point with HOLD forced to 0.22 V shows
32 pA into HOLD, about 27 pA of it attributed by elimination to the gate current of the
HOLD-side input device and 5.6 pA to the rectifier through the buffer's 2.5 mV offset. A
smaller HOLD-side gate, or a tail bootstrapped to HOLD while holding, is the fix still needed.

Overshoot on reset release
--------------------------

After PD_RST is released HOLD charges from VSS at the full 20 uA tail and overshoots VIV by
1.6 mV at tt and 4.4 mV at fast (blk_pkd), against 0.5 mV. The charger gate and the rectifier
node swing widely, which delays the stop. The overshoot is not fixed. VIV rises past it early in the
slow ramp, so it does not set the held peak of a channel run.

Counter fed through a bridge with a band
----------------------------------------

The whole-circuit bench counted 75 edges in a 16-cycle window at tt (234 MHz) while chan measured
139 MHz for the same held signal (top and chan, tt). Its analog-to-digital bridge had a band
between 0.45 and 0.55 VDD that gave an unknown state, and Icarus takes both 0-to-X and X-to-1 as
rising edges of the counter's clock, so most VCO periods counted twice. The bridge now has one
threshold at half the supply. The first cut's gap between chan and top (R10) had this cause too.

Row started from the previous run's end
---------------------------------------

At slow the channel's operating point failed, ngspice fell back to a transient operating point,
and that ignored the cells' .ic lines: the second shift started with the row already holding ~P
from the first shift's write, so the test write did nothing and f fell from 67.1 to 26.1 MHz
(chan, slow). A 1 Tohm shunt on every node lets the operating point converge, so the .ic lines
hold, and every run now checks that the test write flipped the row.

The whole-circuit bench (top) had not taken the shunt. With the repaired kw_pkd its aged run at
slow (-20 C, 50 mV) failed the operating point in gmin stepping, source stepping and the
transient fallback ('timestep too small' at the initial time point), so the run gave no count
(top, slow, run before CI of 73bb045). Its deck now carries the same 1 Tohm shunt.

Runs voided at the cells' flip
------------------------------

In the sign-off run before CI, 13 of the 36 read runs and one chan transient (fast, 100 mV)
stopped with 'timestep too small' on VCO_OUT at the cells' flip, at about 1.0 us at the fast
corner and 1.2 us at tt. The measurement reruns such a transient with a 0.5 ns step
and mostly finishes, but signoff voids a run with any ngspice error, so those rows have no
figure there. The clean-clone CI run voided the same runs (its read5 note names the same three
27 C samples), so the voids repeat on the same inputs. With the repaired kw_pkd merged (73bb045)
the stops moved: chan at sf (60 mV, 1.26 us), read at tt -20 C sample 3 and at sf 27 C
(1.28 us), in the runs before CI; chan at fast and the cal run at tt now finish. The c4 bench
(``make c4`` on ae6505b) stopped in tt sample 4, in its 20 mV run under P (1.23 us).

The stop is not slow convergence. With ngspice's debug output the Newton solution holds NaN
at every node from the failing time point on, and VCO_OUT is only the first node checked. A
device evaluation returns NaN at some bias that the flip passes through, and no smaller step
gets past it. The device has not been found yet.

Attempts, each on copies of two voided runs that stop at the same time point when rerun (read
at tt: the 27 C calibration step of sample 4, and the 50 mV run of sample 7 at -20 C with
``abstol=1e-11``):

- ``itl4=100``: the same stop at the same time point, so the iteration limit is not reached.
- ``maxord=2``: the same stop (it is already the default).
- ``abstol=1e-11``: the copied run went through, but the whole read bench at tt then stopped in
  two other -20 C runs.
- ``pivrel=1e-2``: both copied runs went through, but the whole read bench at tt stopped in three
  of the eight 27 C runs.
- ``gmin=1e-11``, KLU and the trapezoidal rule: each copied run went through. None was tried on
  a whole bench.

Every change that alters the step sequence moves the stops to other runs, and f(0) moves by
0.04 to 0.4 % between these settings (trapezoidal 1.3 %, with HOLD 1.1 mV lower). The benches
keep their settings. Finding the device that returns NaN (by the node voltages at the last
accepted time point) is the next step.

Further attempts, on copies of the 16 runs voided in the clean-clone CI run of d2e80cf (ngspice
alone, signoff's start-up file, one thread each):

- KLU on all 16: 9 of the 13 read copies, the chan copy (fast) and the ripple copy (slow) went
  through; 4 read copies (tt: -20 C sample 5, 27 C sample 5, 85 C samples 3 and 5) still stopped
  at the flip (1.20 to 1.24 us), and the cal copy stopped at 20.1 ns, at the end of the first
  write's WE edge, which the default solver passes. KLU moves the stops, as the other settings
  do, and was not adopted.
- The kit's PSP 103 and R3 Verilog-A sources compiled here with OpenVAF, with a NaN check on
  every current, charge and their derivatives: the cut deck that stops at 1.23247 us with the
  kit's compiled models ran through with these, so the build is not bit-equal to the kit's and
  cannot point at the device. Its conditional warnings also fired on iterates outside their
  condition, so they could not be used as a filter.
- A DC sweep of one rsil segment of kw_ivs (0.5 x 72.78 um) over -0.2 to 1.4 V in 2 uV steps,
  with 0, 1 nV, 1 uV, 1 mV and 0.1 V across it: no NaN and no failed point, so the resistor's
  static part is not the cause on that path.

Why no smaller step recovers, as far as the parts of the public ngspice source read here go (the
OSDI load routine, and the transient loop's branch for a step that does not converge): the OSDI
models are evaluated at the vector of the previous Newton iterate, and that branch cuts the step
by eight and retries with no restore of the vector, so the retry starts from the failed
attempt's last iterate, where ngspice's built-in devices predict from their stored states. The
kit's Verilog-A sources of PSP 103 and R3 contain no voltage limiting. So a single Newton
attempt that diverges to an overflow leaves NaN behind, and every retry, down to a 1e-21 s step,
starts from it. In the cut deck that stops at 1.23247 us (read, tt, 27 C, sample 4), cell 8 is
at the onset of its flip at the last accepted points (q 0.139 to 0.154 V, qb 0.773 to 0.743 V
over steps of 0.20 and 0.39 ns), so a 0.39 ns step into a regenerative flip is the likely
divergent attempt. Any change to the step sequence moves the stop to another run, which fits
this.

A shorter largest step was then run on whole decks copied from the sign-off run before CI of
73bb045 (ngspice alone, signoff's start-up file, one thread each), with the first transient's
largest step cut from 1 ns to 0.2 ns and nothing else changed:

- chan at sf went through its 60 mV run, and read at sf 27 C went through its 5 mV run, both
  voided at 1 ns.
- chan at tt, which finishes at 1 ns, stopped at its 20 mV run (1.24385 us, at the flip).
- Each transient took about 1.6 times as long (read at sf 27 C: 19 minutes for five
  transients, against 12.5 minutes for six at 1 ns). A 0.1 ns step took about three times as
  long and was stopped before it reached a voided run.
- The fresh frequency at sf 27 C read 110.000 MHz at 0.2 ns against 109.786 MHz at 1 ns, and
  the 50 mV run 100.994 against 100.706 MHz, so the step moves both alike.

So a 0.2 ns step moves the stops as every other setting did, and it is not adopted. A stop at
such a step also shows that the divergent attempt need not be a long one. One reading that fits
both, not tested, is that the Newton matrix of the flipping cell comes close to singular once
its loop gain through the storage nodes' C/h reaches one, which happens at some point of every
flip whatever the step. The kit's models then meet an unbounded update with no limiting. Storage-node capacitance
would have to be tens of femtofarads to keep C/h above the cell's gain at these steps, far
beyond a drawn cell's, so that remedy was not run either.

A 0.05 ns largest step in every transient of the channel's measurement (``benches/kw_measure.ctl``
only, on a worktree of 8bd3be0), run first through ``signoff sim`` and then, because signoff
ends a read run after its 20 minutes, as ngspice alone on the same decks:

- read at tt, 27 C, sample 3, voided at 1 ns in the clean-clone run of af42833, went through all
  its transients and reads 50 mV as 51.34 mV and 5 mV as 5.19 mV with the committed k.
- Sample 6's whole deck at that step reads 50 mV as 52.28 mV (next note), where 1 ns read
  72.53 mV.
- chan at sf, voided at its 60 mV run at 1 ns in the clean-clone run of af42833, went through
  0 to 60 mV with no stop (f 110.255, 108.479, 106.692, 104.896, 103.091, 101.275 and
  99.454 MHz): shift20 3.23 %, the smallest 10 mV step 1.61 % of f(0) over those runs. The 70 to
  100 mV runs were not run: the deck was ended after its 60 mV run for want of time.
- chan at tt gave f 138.483, 136.347 and 134.203 MHz at 0, 10 and 20 mV (138.188, 136.013 at
  1 ns), a shift20 of 3.09 % against 2.88 %, before the run was ended to free its core; the step moves f by about
  0.2 % and k would have to be refitted.
- A transient took 5 to 10 minutes with two to six runs sharing the cores; sample 6's first
  transient took about 12 minutes against about 8 at 1 ns, eight runs sharing the cores each
  time, about 1.5 times. chan and read would each need a longer allowance in the sign-off
  configuration.

The finer step is not yet in the benches: it needs every channel row, k and the pending list
run again in one clean-clone run.

The step control of "Held value set by the time step" replaced the 1 ns step in every channel
deck. It made the stops rarer but did not end them (next note).

Stops at the cells' flip under the step control
-----------------------------------------------

With the step control of "Held value set by the time step", nine channel transients of the
clean-clone CI run of e717465 still stopped with 'timestep too small' at a flip, about one in 20
(the same nine as in the unfinished clean-clone run of 7ec9649, whose decks are the same):
chan at tt (60 mV), fast (40 mV) and fs (90 mV), read at tt 27 C samples 3, 4 and 5, -20 C and
85 C sample 5, and read at sf 27 C. signoff voided each run, so shift20, monotonic, read50 and
read50_corners had no figure at those runs.

Cause, read on chan at tt, 60 mV (the sign-off deck run alone with ngspice, which stops at the
same point, 2.0312 us): the eight stressed cells are identical at the nominal corner, and their
storage nodes were rising together into the flip, the last accepted step 67 ps long. The next
time point took 1212 Newton iterations, about a dozen attempts of ngspice's 100-iteration
minimum: the first did not converge, and the retries that followed, each with the step cut by
eight, held NaN (``set ngdebug`` prints NaN on every node, VCO_OUT first). PSP has no
voltage limiting in ngspice, and ngspice evaluates OSDI models at the last Newton iterate, so
an attempt that wanders off leaves an iterate that no smaller step recovers from.

Attempts, on sign-off decks written by ``signoff sim`` for 7ec9649 and run alone with ngspice:

- ``itl4=1000``, so that the first attempt may converge: it took chan tt 60 mV, chan fast
  40 mV and read tt 27 C samples 3, 4 and 5 through, but chan fs still stopped at 90 mV
  (1.974 us), and read tt 27 C sample 2, which CI had taken through, now stopped (2.102 us).
  Any change to a deck moves its operating point by about 1 nV and with it the whole step
  sequence, so which transients stop moves too, and one deck that goes through shows little.
  Not kept.
- ``pivtol=1e-10``, ``pivrel=0.1`` and KLU each took chan tt 60 mV through, with the same
  caveat; KLU needed 1.4 times the Newton iterations to 2.3 us. Not tried on more decks.
- A Newton guard on the 66 nodes that the step control copies: on each, a 1 S conductance with
  a 20 mV soft knee that acts only above 2.0 V or below -0.7 V, where the row (0 to 1.32 V)
  never goes, and passes less than 1e-16 A within the supplies. It was run on chan at all five
  corners, read at tt 27 C samples 1 to 8 and read at sf 27 C samples 1 to 4, with the sine at
  125 MHz, and on chan at tt and sf and read samples 3 and 6 with it at 250 MHz: about 70
  transients went through and one stopped, chan at fast 40 mV (1.801 us), where the CI runs
  stopped too. So the iterate that holds NaN is not only on those nodes, and the guard
  moves the stops like the other changes. Not kept; the runs were ended when the stop was seen.

- The sine at 250 MHz, the convergence record's control twice as fine through the flips, on
  chan at all five corners and read at tt, -20 C, samples 1 to 5 (``signoff sim`` on a worktree
  of the benches of 9dea631 with that one change, so with the paused transients of "CI time set
  by the running ring and the bench's own write"): chan at tt went through 0 to 90 mV and fs 0
  to 90 mV (voided at 60 and 90 mV at 125 MHz), slow and sf through all eleven, but chan at fast still
  stopped in its 40 mV run (1.801 us), as it does at 125 MHz and did under the Newton guard.
  The run was ended there. Not kept: the fast stop stays, and the finer sine costs more through
  the flips.

- The probes' capacitance. A probe copy's truncation error is held to reltol of its charge
  only once that charge exceeds chgtol (10 fC): on 10 pF from 1 mV, so a low storage node's
  first departure from 0 V at a flip's onset is stepped coarsely. On 1 nF that threshold is
  10 uV, on 10 nF 1 uV (the lag kept at 1 ps). Tested on every transient of chan at the five
  corners, read's 36 runs and cal at tt, each cut at 2.5 us (past every flip, before the
  window; ngspice alone on the decks ``signoff sim`` wrote for 58eab0d's benches, 210
  transients a set). At 10 pF, the nine decks whose runs CI voided were run and each stopped
  again at its flip, so the cut decks reproduce CI's stops. At 1 nF all 210 ran, the nine
  went through, and five other runs stopped: read at tt -20 C sample 8 at 50 mV (2.022 us),
  85 C sample 2 fresh (2.097 us), and slow's 27 C calibration step, which its -20, 27 and
  85 C runs share (2.332 us); 1 nF cost 13 to 15 % more Newton iterations (chan at tt, 0 and
  50 mV, whole transients: HOLD - VZ +0.01 mV, f +0.01 %). With ``itl4=1000`` added, the -20 C sample
  8 transient still stopped (2.038 us). At 10 nF both of the first two went through, but chan
  at fast stopped again in its 40 mV run (1.804 us), after 8 of the 42 decks; 10 nF cost 27 %
  more iterations to 2.5 us. The runs were ended there. Not kept: five voided runs instead of
  nine is the lottery of "every change moves the stops" again, at a higher cost, and the whole
  circuit's runs at 1 nF (top, which gates CI) were not run.

The stops stay open as ``flip_stops`` in ``signoff/pending``. What is left to try is to find
the node and device whose iterate first leaves its range in the failing attempt, which
ngspice's output does not give without a build of its own.

A change of the benches that leaves every step up to the flips as it was leaves the stops where
they were: the clean-clone CI of 128e4e2, whose changes all come after the capture, stopped in
the same nine transients as that of e717465. A change before the flips moves them: with a
preset of the cells in place of the bench's write of P ("CI time set by the running ring and
the bench's own write"), the cal run at tt stopped in its array-supply step at 2.058 us, where
it had gone through before.

Peak-detector loop margin lost in the layout
--------------------------------------------

The drawn kw_pkd had 13.6 deg of phase margin at fast and 37.2 deg at sf, at VIV 0.33 V with 75
nA of charge current (pkd_loop, extracted), where its schematic had 46.0 deg at worst; tt
(28.3), slow (42.2) and fs (14.3) missed too. At 75 nA the bottom of the P stack carries about
40 nA, so P looks into a small gm through PD1, and the wiring on P (46 fF), PD1 (20 fF), D (15
fF) and Q (28 fF, a third of it to P and PD1) put that pole pair near the 20 MHz crossover.
Taking the extracted capacitance of Q, PD1 or D out of the netlist one at a time gave 31, 26 and
23 deg at fast; on the rearranged layout, taking out P's gave 65 deg. The schematic's worst
point, at VIV 0.1 V near the charger's limit, is a different matter: NA sits at 0.37 V there,
MIV leaves saturation, and the VIV path's gain runs 2.7 times the HOLD path's, which the bench's
closed-loop reading shows as lost margin.

The fix: in layout/kw_pkd.tcl the sinks and cascodes on D, PD1, P and Q open the nMOS group
beside the risers, MPOFF sits by the P stack, P's track lies next to the row with an empty slot
beside it (its drops no longer cross the supply tracks) and its riser comes first, PD1 and D
stay deep where no drop of HOLD crosses them, and NA, NB and Q keep apart. P now carries 16 fF,
PD1 8 fF, D 9 fF. The pair loads MNA, MNB, MNA2 and MNB2 became 1.5/0.5 um (from 1/1 um), which
lowers NA and NB and keeps MIV saturated at VIV 0.1 V. Drawn, D and PD1 still kick HOLD down at
the stop, so MPQ2 is 1.25 % short (3.95 um, from 3.98 um), which cancels that with the bleed's
offset. The extracted margins are 59.8 tt, 64.4 slow, 51.4 fast, 61.2 sf, 54.2 fs (schematic
75.0, 78.1, 62.7, 69.6, 72.4). On the extracted block the capture error fell to 0.90 to 1.10 %
(pkd_capture, from 1.25 to 1.34 %), the blk_pkd tracking error to 1.18 to 1.89 % at 120 mV (from
1.56 to 2.07 %) and its held-fraction spread to 0.22 to 0.65 % (from 0.80 to 1.13 %), the
overshoot on reset release to 1.2 to 5.5 mV (from 4.9 to 16.9 mV), and the droop to 0.28 mV at
fast and 0.09 mV at fs (from 0.31 and 0.10). The schematic alone now holds nearer the top
(capture 0.10 to 0.61 %, from 0.55 to 0.88 %), so its held-fraction spread rose to 0.12 to 0.92
% (from 0.05 to 0.31 %) and its overshoot to 0.3 to 0.9 mV (from at most 0.27 mV; blk_pkd,
schematic). Choices that were tried and left: a larger C_H or a narrower input pair gain margin
but lose tracking; the pair's body on VDDG raised the overshoot at fast and the droop. The
channel benches (chan, read, top, ripple, cal) have not been re-run with this kw_pkd.

Stale calibration constants
---------------------------

The committed ``cal/kcal.inc`` came from an earlier chain: k was 0.660 where the current chain
gives 0.689, and the supply correction at 1.32 V was 0.719 where it gives 0.892. The fast
corner therefore read a 50 mV shift 17.8 mV off at 85 C, and cal_fresh moved 4.40 % (read at
fast and slow, cal at tt). The constants are regenerated from the cal run at tt. That run is
voided at the cells' flip (its fresh run at 1.08 V stops at 1.30 us and finishes on the 0.5 ns
rerun), so ``python3 scripts/calibrate.py --reuse`` writes the file from its log. With the new
constants the read bench's logs from the clean-clone run read 50 mV within 0.14 to 5.27 mV at
tt and 0.86 to 7.14 mV at the other corners, where a figure exists.

A k fitted over the five corners on the die's own sensitivity to a 30 mV step up of VDDA
(k = 0.0606 + 2.608 x that sensitivity in %/mV) held the corners within 4.3 %, and within 6.6 %
with one corner left out, but missed three tt mismatch samples at 27 C by -7.7, +19.3 and
+12.7 %, where the typical k missed by 3.6, 6.5 and 1.1 % (cal and read, tt). Mismatch moves
the step-up sensitivity by about 12 % but k by only 1 to 6 %, so the fit was not adopted.
The die's fresh frequency (worst 9.6 % over the corners), the step-down sensitivity (9.4 %)
and the ratio of the two steps (8.7 % with one corner left out) did no better. The cell-ground
step of the plan has not been tried.

Supply ripple through the bias
------------------------------

The ripple bench reads 13.1 mV at sf (quiet 109.78 MHz, rippled 108.95 to 111.36 MHz, 5 mV of
shift 109.17 MHz). With the ripple applied only during the capture, HOLD - VZ at the window's
start moved by -0.70 to +1.20 mV, which is most of the error. With kw_bias's supply kept quiet
while everything else rippled, the error fell to about 1.6 mV, so kw_bias carries it: 20 mV on
VDDM moves its core current by 1.56 % at 10 MHz (AC, sf), mostly through MN2's drain on the
pMOS diode node, and ISNK passes that to VIV and VZ as about 1.2 mV. The peak detector holds
VIV's top with the ripple in it, while VZ averages out in the window.

Attempts on kw_bias at sf (ripple, extracted kw_ivs and kw_pkd):

- An RC filter on all six output gates (rhigh, then rppd 120 kOhm with 1 pF): about 7 mV.
  Filtering IWLT slowed the word-line ramp and moved the captured top.
- The filter on every output but IWLT: 7.24 mV at sf, 1.31 mV at slow.
- That filter with 60 kOhm, and a 0.6 pF cap_cmim from VDDB to the pMOS diode node: 4.45 mV at
  sf, 1.47 mV at slow and 4.11 mV at fast (tt and fs not run). ISNK's ripple at 10 MHz fell to
  0.09 %, with no added current, but the bias settles to 1 % in 767 ns at tt instead of 84 ns,
  which is within the controller's 50-cycle settle but not the benches' 10-cycle one.

The last version is not yet in the design: its margin is small at sf and fast, and chan, top
and the other channel benches have not been run with it.

A fourth attempt kept that filter and the pMOS-diode cap and gave the benches the controller's
50 cycles of bias settle (``bias_cycles`` of the stimulus) in place of 10. Against the present
reference (a quarter of a 20 mV run's change) the ripple bench read 2.12 mV at tt, 3.54 mV at
slow, 4.16 mV at sf and 3.20 mV at fs, where CI of 6e12f07 read 4.50, 7.69, 6.63 and 6.10 mV,
but 9.53 mV at fast (9.92 in CI): there the rippled runs moved f from 198.20 to 201.48 MHz
about a quiet 199.01 MHz, so the bias is not the only path at fast. (``signoff sim`` of ripple,
one corner at a time, on 0a6b3fd with the two changes; the sf figure was the same in an
earlier run of the same change.) It is not merged: fast still misses, and the longer settle
moves every channel run, so chan, read, top, k and the flip voids would all have to be run
again. The path at fast is not looked into yet. Better rejection in the core itself
(a cascode on MN2 with its own bias) and a cap from NC to VDDV in kw_vco are the next steps.

In the clean-clone CI run of d2e80cf the ripple bench read 11.99 mV at tt, 15.36 mV at fast and
13.08 mV at sf, and 666 mV at fs, where its 5 mV run moved f by only +0.011 MHz although both
waveforms swing fully at about 144 MHz. The shift run of that bench has no check that the row
flipped or that the shift was applied, so that figure is not a reading of the ripple; the
bench's fault is not found yet.

The cause is the capture's scatter, not the shift run: chan at fs (85 C, 1.32 V) holds HOLD
2.9, 1.9, 2.2, 1.0 and 4.0 mV lower for each further 10 mV of shift, so the held value scatters
by about 1 mV from one shift to the next, and at fs the 5 mV run landed on a held value 0.01 MHz
from the quiet one (the first edges in the window of the two runs agree within 0.5 ps). The
bench now ages its reference run by 20 mV and takes a quarter of that change as the change of
5 mV, which the limit is compared with.


One mismatch sample reads 50 mV as 72.5 mV
------------------------------------------

In the clean-clone CI run of 6e12f07, tt 27 C sample 6 read a 50 mV shift as 72.5 mV (read50's
limit is 15 mV). Its 50 mV run moved V(RS) by 10.4 % and f by 10.8 %, where the other 27 C
samples moved 8.4 to 9.4 % and 7.0 to 10.1 %, while its supply step gave a middling sensitivity
(0.149 %/mV; the others 0.130 to 0.184). Its held fraction was 1.05 in every run of the deck, so
the peak detector held the same share of the top throughout. The same sample at -20 C and 85 C
read within 1.53 and 4.54 mV.

A rerun of that sample's deck with each cell's storage node saved (the same figures as CI,
V(RS) 63.3747 mV fresh) shows the flip order change. In the fresh run cell 0 flips alone at a
word-line level of 0.783 V (V(RS) 62.04 mV), the row current then recovers and peaks at
63.37 mV at 0.802 V just before cell 9 flips, and seven cells flip at one time point
(1257.9 ns). In the 50 mV aged run the first flip, at 1214.1 ns, takes eight cells (0, 2, 5, 7,
10, 11, 14 and 15) within one time step, so the peak (56.79 mV) sits at the first flip. The top
is taken at a different point of the flip sequence in the two runs, which gives the larger
move. The word line moves less than 1 mV more during the flips (1.8 against 1.12 mV/ns), so its
coupling is not the path; the shared array rail through RS, or the time step that lumps the
flips together, is.

The same deck with the largest step at 0.05 ns in every transient (tt, 27 C, sample 6, run
with ngspice alone and signoff's start-up file) decides it: the lumped flip is numerical. The
cells then flip one by one over 88 ns, in the fresh run from cell 0 at 1232.4 ns to cell 3 at
1320.6 ns, and in the 50 mV run from cell 0 at 1215.4 ns to cell 3 at 1302.5 ns, in the same
order in both runs. V(RS) peaks at 63.56 mV fresh and 58.06 mV aged, a move of 8.64 %, and f
falls from 127.78 to 117.45 MHz, 8.09 %, both within the other 27 C samples' range. With the
1 ns step seven or eight cells that are still in their fight fall within one step, and where
that lump lands against the peak differs between the two runs; why the step control lets them
is not looked into. So the miss is the bench's time step, not the die. The whole deck of that
sample at 0.05 ns (its calibration step included, read by scripts/post_read.py with the
committed k = 0.659) reads 50 mV as 52.28 mV, an error of 2.28 mV, and 5 mV as 5.11 mV, where
the 1 ns deck read 72.53 and 4.56 mV; k itself was fitted on 1 ns runs and was not refitted.

The fix is the gated step control of the next note, which holds the step near 0.3 ns through
the flips in every channel deck. With it the sample's cells flip one by one and its 50 mV run
moves f by 8.11 % (127.702 to 117.350 MHz), against 8.09 % at 0.05 ns.

Held value set by the time step
-------------------------------

The channel's figures moved with the simulator's step control by more than the criterion of a
converged capture allows. One transient of chan at tt (ngspice alone on the sign-off deck,
extracted kw_ivs and kw_pkd) gave these values of HOLD - VZ at 0 and 50 mV of shift and the
50 mV change of f:

.. list-table::
   :header-rows: 1

   * - Step control
     - HOLD - VZ at 0 / 50 mV, mV
     - 50 mV change of f, %
     - Newton iterations at 0 mV
   * - 1 ns largest step (the benches before)
     - 124.790 / 114.320
     - 7.913
     - 20181
   * - 10 ns largest step
     - 119.872 / not run
     - not run
     - 16726
   * - chgtol = 1e-16, 1 ns
     - 125.256 / 114.789
     - 7.921
     - 37132
   * - chgtol = 1e-16, 2 ns
     - 124.847 / 113.730
     - 8.446
     - not read
   * - 0.1 ns largest step
     - 124.865 / 114.612
     - 7.808
     - 58100
   * - 0.05 ns largest step
     - 124.880 / 114.634
     - 7.774
     - 103809

The top of the row current is the fold of the first cell's flip, where the current rises as
the square root of the time left to the fold. A step of 1 or 2 ns lets a cell leave the fold
early on a numerical error, so the peak taken, and with it HOLD, depends on the step. With a
10 ns largest step the whole row flipped about 20 ns early and V(RS) topped at 70.42 mV
instead of 72.23 mV. The ring's frequency at a given HOLD also depends on the step near 0.1 %
(0.1 and 0.05 ns give the same HOLD within 0.015 mV and f 138.327 and 138.483 MHz), but that
factor is the same in a fresh and an aged run of one control.

Attempts:

- A chgtol of 1e-16 C, below a storage node's charge swing, so that truncation error control
  sees the cells. It stopped at no flip, but the 50 mV change still moved from 7.92 to 8.45 %
  when the largest step went from 1 to 2 ns, and it costs 1.8 times the iterations because the
  ring's nodes then need more steps as well.
- A 1 pF load on VIV and VZ in kw_monitor (an 18 ns pole with R_OUT), so that the peak detector
  sees a smoothed top. HOLD - VZ fell to 116.3 mV and the 50 mV change still moved from 7.48 to
  8.08 % between 1 and 2 ns with chgtol = 1e-16. Not kept.
- Changing chgtol between a `stop` and a `resume` of one transient, to keep it small only
  through the capture. ngspice reads the tolerances when the analysis starts, so the resumed
  part ran with the old value (the same 9327 points). Not usable.
- A step control of the bench (``benches/kw_stepctl.spice``): a sine on a node of its own,
  gated on by an envelope of V(RS), holds the step near 0.14 ns from the ramp's last part
  through every flip, and a 10 ns largest step serves the rest. At 250 MHz the one transient
  gave 124.870 / 114.608 mV and 7.743 %, within 0.03 mV of the 0.05 ns run, at 25490
  iterations; at 125 MHz 124.831 / 114.594 mV and 7.733 % at 21326 iterations. Over whole
  benches it converged (``doc/convergence.rst``), but chan at tt stopped with 'timestep too
  small' at the flips of its 10 mV run, and the same control at 500 MHz stopped in two read
  decks. A flip crossed in one 0.14 ns step can still leave NaN in the Newton iterate.
- The same sine with copies of the 32 storage nodes onto 1 pF each (a linear
  transconductance into 0.1 ohm), so that truncation error control sees each flip: the read
  decks of samples 3 and 6 that had stopped went through, but the calibration step of sample 6
  at 27 C stopped at 2.105 us, one stop in about 40 transients.
- The fix: copies onto 10 pF of the storage nodes, the 32 bit lines, the word line and the
  row's rail. The same deck of sample 6 went through with 10 pF on the storage nodes alone and
  with 1 pF on all 66 nodes. With these copies the sine runs at 125 MHz and is gated on above
  20 mV of V(RS), which halves the forced points against 250 MHz above 10 mV (one chan
  transient at tt: 22736 Newton iterations at 250 MHz). Its convergence over whole benches is
  recorded in ``doc/convergence.rst``.

The held value does not depend on the drop's speed on its own. The design review's finding R33
records kw_pkd alone (extracted, tt, pkd_capture's 120 mV ramp over 2 us, 0.02 ns step) holding
118.857, 118.867, 118.887 and 118.921 mV for drops of 0.1, 0.5, 2 and 10 ns, a 0.05 % spread;
that run is not repeated in the benches. kw_pkd's stop was not changed.

CI time set by the running ring and the bench's own write
---------------------------------------------------------

The clean-clone CI run of e717465 took 85 minutes on 8 cores against the 45 of its bar, with the
channel benches about 35500 CPU-s of it, read's 36 runs half. Where one channel transient's time
goes, measured on the read deck at tt, 27 C, nominal (written by ``signoff sim`` for e717465),
by running it with ngspice alone to each phase's end, eight copies side by side: 86.7 CPU-s and
17709 Newton iterations for a transient to 3.06 us, of which

- 14.2 s to 0.2 us: the operating point, the bench's normal write of P at 5 to 21 ns (357
  accepted points at a 0.02 ns median step) and the bias's start;
- 1.1 s to 1.04 us; 5.5 s through the rail's switch to RS and the reset to 1.34 us; 6.5 s
  through the write's start to 1.8 us; 14.5 s through the ramp's top and the flips to 2.1 us,
  where the sine holds the step; 2.7 s to 2.84 us; 4.8 s through the write's end to 2.96 us;
- 37.4 s in the 101 ns of running ring: 14 periods, about 540 Newton iterations a period, and
  a third of the ring's points rejected by truncation error control.

Candidates, each on that transient (fresh, 0 mV) unless said, with HOLD - VZ and f beside the
iterations (before: 124.862 mV, 138.255 MHz):

.. list-table::
   :header-rows: 1

   * - Candidate
     - Newton iterations
     - HOLD - VZ, mV
     - f, MHz
     - Kept
   * - The bench's normal write of P replaced by a 2 ns preset of the storage nodes through
       1 mS (the .ic already sets them; the preset covers ngspice's transient fallback, and
       pulls a wrong .ic to P within 1 ns)
     - 16349 (-7.7 %)
     - 124.862
     - 138.255
     - no: it changes every step before the flips, so which transients stop at a flip moves
       ("Stops at the cells' flip under the step control"), and the cal run at tt, whose row
       gates CI, then stopped in its array-supply step (2.058 us); with the write, the
       capture's steps are those of the runs before, where cal goes through
   * - With the preset, the sine at 62.5 MHz instead of 125 MHz (the step through the flips
       0.53 ns instead of 0.28 ns)
     - 14861 (-9.1 %)
     - 124.857
     - 138.270
     - no: on the whole read deck of tt, 27 C, sample 6 the 50 mV run read f 113.183 MHz
       against 117.419 MHz at 125 MHz, a 50 mV change of 11.39 % against 8.08 %: the lumped
       flips of "One mismatch sample reads 50 mV as 72.5 mV" again
   * - With both, the sine gated on only while the word line is above 0.3 V, to skip V(RS)'s
       spikes at the rail's switch and the write's end
     - 14869
     - 124.855
     - 138.265
     - no: no gain
   * - ``reltol=1e-3`` (with the preset, sine at 125 MHz)
     - 7780 (-52 % against the preset alone)
     - 125.169
     - 138.026
     - no: the ring's periods scatter by +-0.6 % from one to the next (46 periods at 62.5
       MHz), so four periods read f to about 0.3 %, 2 mV of shift; at 62.5 MHz HOLD - VZ
       moved by -0.9 mV
   * - ``reltol=3e-4`` (with the preset, sine at 62.5 MHz)
     - 11033 (-26 % against the same at ``reltol=1e-4``)
     - 124.714
     - 137.642
     - no: HOLD - VZ -0.14 mV and f -0.45 %, and the ring's scatter not measured
   * - ``trtol=14``
     - 14700 (-17 %)
     - 124.845
     - 137.993
     - no: f -0.19 %
   * - ``abstol=1e-10``
     - 16809 (-5 %)
     - 124.863
     - 138.270
     - no: small gain
   * - ``itl4=30``; ``vntol=1e-5``
     - 17709; 17424
     - 124.862
     - 138.255; 138.270
     - no: no gain, or 1.6 %

Then the ring, whose periods cost the most and come after the capture, so that changing them
leaves the steps through the flips, and with them the stops, as they were. Its periods after
the release read +2.6, +0.5, +0.1 and +0.04 % against its steady f and then stay within 0.03 %
(46 periods), so kw_ctrl now releases it one clk cycle before the window instead of two
(``RUN_CYCLES``: 2.75 periods at tt, 1.9 at the slowest corner), f is still taken over four
periods from the window's second rising edge, and each chan, read, cal and c4 run's first
transient stops 100 ns into the window instead of 150. Taking f from the first edge after a
one-cycle release read the fresh and the aged run 0.03 and 0.05 % high, which moved the 50 mV
change by 0.2 % of itself, so the benches keep the second edge. On the whole read deck of tt,
27 C, nominal (four transients), run side by side with its predecessor with ngspice alone, this
took 399 CPU-s against 467 CPU-s on the benches of e717465 (-15 %).

The ripple bench ran each of its ten transients 250 ns into the window and took f over two
ripple periods from the first to the last rising edge. That leaves out up to one VCO period of
the ripple, at a phase that changes with the run: on the ripple run at tt (``signoff sim``,
e717465's benches), the 180 degree run's offset from the quiet run read +1.117 MHz over one
ripple period and +1.205 MHz over two. Counting edges over exactly the span, with the edge
index interpolated at both ends, read +1.286 and +1.282 MHz, and the 0 degree run -1.365 and
-1.372 MHz. The bench now counts over exactly one ripple period (``kwmeas.span_frequency``) and
stops 120 ns into the window. On those waveforms the figure at tt reads 6.48 mV, against 5.95 mV
from the first-to-last count over two periods (as the clean-clone CI of e717465 read it) and
6.50 mV counted over exactly two: a difference of the count, not of the circuit. With the ring's
release above, the ripple deck of tt took 1144 CPU-s against 1693 before (the two decks side by
side, ngspice alone).

The clean-clone CI of 128e4e2, with these changes, took 92 minutes, against 85 for the CI of
e717465; its runs took longer for the same work (top, almost unchanged, 5748 against 4487 s), so
the two runs' times do not compare, and the bar of 45 minutes stays missed. signoff starts the
runs in the order of the specification's rows, whatever the order of the benches in the
configuration (a run with top, ripple and cal listed before read still started with chan and
read, and was stopped), so top's and cal's long runs start last and the run's last 14 minutes
held only them. What is left: the 45-minute bar asks for about half of the channel benches'
CPU time, and the steps up to the flips cannot change without moving the stops, one of which
then landed in cal, whose row gates CI.

The ring was then tried once more, on the chan deck of tt written by ``signoff sim`` (one
transient, 0 mV, 100 ns into the window, ngspice alone, seven copies side by side; before:
19053 Newton iterations, 88.4 CPU-s, HOLD - VZ 124.865 mV, f 138.279 MHz):

- A sine gated on by the run pin, to hold the ring's step short and even: at 500 MHz with
  ``reltol=1e-4``, 20756 iterations and f 138.380 MHz (+0.07 %); with ``reltol=1e-3``, 9692
  iterations (41.7 s) but f 137.217 MHz (-0.77 %), and at 1 GHz 11437 iterations and f
  138.007 MHz (-0.20 %); with ``reltol=3e-4`` at 500 MHz, 14494 iterations (65.6 s), f
  138.222 MHz (-0.04 %) and HOLD - VZ 125.064 mV (+0.2 mV, so the steps through the flips
  move). ``reltol=1e-3`` alone: 8992 iterations, f 137.391 MHz. Not kept: the ring's f follows
  the step to a few tenths of a percent wherever the tolerance is eased.
- Ending each transient at the VCO's sixth rising edge in the window, the last that the
  measurement reads, instead of a fixed time: ngspice paused the transient at the window's
  opening (``stop when time > ...``) and at each crossing of VDDM/2 after it, the control script
  counted the rises between ``resume`` commands, and the transient was left paused after the
  sixth. On the transient above: 14598 iterations, 63.4 CPU-s (-28 % on a first transient),
  HOLD - VZ the same, f 138.284 MHz; the pause at the window's opening moves the steps after it
  a little (one pause there alone gave the same f), and chan at tt through ``signoff sim`` read
  f within 0.013 % of the benches' over 0 to 40 mV, nothing before the window moving; about
  -15 % on a read run, estimated and not measured. Not kept: on the read decks of tt at -20 C, samples 1 to 5 (written by
  ``signoff sim`` with the sine at 250 MHz, below), 7 of 17 transients stopped with 'timestep
  too small' on VCO_OUT in the running ring, each at the step right after a ``resume`` (2.981
  to 3.026 us). The stop repeats when the deck is run alone, and the same transient cut out of
  it (sample 1 at 50 mV) stops with the pauses and goes through without them (f 142.455 MHz) or
  with only the pause at the window's opening (142.445 MHz). Why a resume stops the run was not
  found; a bench that pauses its transient can void runs that the plain transient finishes.

CI over its 120 minutes on a slower machine
-------------------------------------------

CI's run of aaa3c39 did not finish within its 120 minutes, and the clean-clone ``.ci/run`` of the
same commit took 169 minutes on 8 cores, where the same transients had taken 74 minutes for
fae9128. The machine had slowed, not the benches: the chan deck of tt at 0 mV (written by
``signoff sim`` for aaa3c39's CI, one transient, ngspice alone) took 202 CPU-s for the same 19053
Newton iterations that took 88.4 CPU-s before, and one process's CPU time grows by about 1.7
times when all eight cores are busy (a Python loop took 1.48 s alone and 2.1 to 2.75 s as one of
eight copies), so eight busy cores do the work of about five.

Where that transient's time goes, by running it to each phase's end (``rusage everything``, 88 %
of the time in loading the devices):

.. list-table::
   :header-rows: 1

   * - Phase
     - Newton iterations
     - CPU, s
   * - operating point and the bench's write of P, to 25 ns
     - 1353
     - 18.3
   * - bias start, rail switch and reset, to 1.34 us
     - 2671
     - 31.2
   * - the test write's ramp and the flips, to 2.2 us
     - 4733
     - 52.9
   * - the write's end, to 2.96 us
     - 1366
     - 8.5
   * - the ring's first clk cycle, to the window
     - 1566
     - 17.5
   * - 100 ns of window (13.8 VCO periods)
     - 7364
     - 73.4

Candidates, on that transient unless said (before: HOLD - VZ 124.865 mV, f 138.279 MHz). The
trapezoidal runs other than the first row's 0 mV figures had the data pins' two buffers of the
fourth row, and the other rows did not:

.. list-table::
   :header-rows: 1

   * - Candidate
     - Newton iterations
     - HOLD - VZ, mV; f, MHz
     - Kept
   * - Trapezoidal integration in place of gear, with the flips' sine at 125 MHz
     - 13911 (-27 %)
     - 124.884; 138.136
     - no: on chan at tt the held fraction read 0.984 and 0.979 at 20 and 30 mV against 0.974
       elsewhere, so HOLD - VZ at 20 mV was 121.186 mV against 120.793 mV with the sine at
       250 MHz, and shift20 read 2.77 % against 3.09 %
   * - The same with ngspice's trapezoidal damping, ``xmu=0.4`` and ``xmu=0.3``
     - 14536; 14464
     - 124.692; 140.277 and 124.694; 142.669
     - no: f moves with the damping
   * - Trapezoidal integration with the sine at 250 MHz (at 0, 20 and 50 mV; gear with 125 MHz
       took 19147, 19014 and 18507)
     - 15349, 15335, 14953 (-20 %)
     - 124.884, 120.793, 114.639; 138.136, 133.864, 127.368 (gear: 124.863, 120.770, 114.611;
       138.274, 134.089, 127.592)
     - yes; with the sine at 500 MHz, 20 mV read 120.804 mV and 133.842 MHz
   * - The sixteen data pins driven by two kit buffers, one for each level of P, since the pins
       hold still from 30 ns on: 56 of the deck's about 800 MOS devices fewer, each Newton
       iteration about 7 % cheaper by count (not timed alone)
     - not counted alone
     - 124.881; 138.117 (with trapezoidal integration at 125 MHz, against 124.884; 138.136)
     - yes
   * - KLU in place of Sparse 1.3
     - 28481 (+49 %)
     - 124.865; 138.289
     - no
   * - The step probes gated on with the sine, off elsewhere
     - 18405 (-3.4 %)
     - 124.862; 138.279
     - no: small gain
   * - PSP 103 compiled from the kit's Verilog-A with openvaf-r at its default level (run
       to 1.34 us, two copies beside two of the kit's)
     - 4033 (4024)
     - not read; the same time within 10 %
     - no

Trapezoidal integration reads f 0.10 to 0.18 % below gear on these transients, while HOLD - VZ
agrees within 0.03 mV, so the two methods differ in the running ring and not in the capture.
Its convergence through the flips is recorded in ``doc/convergence.rst``.

Besides these, f is taken over two VCO periods from the window's second rising edge instead of
four. Over the ripple bench's quiet, 20 mV and zero-amplitude runs at every corner (CI of
aaa3c39, gear integration), two periods read f within 0.025 % of four, and eight within 0.02 % of
four; on the same runs with trapezoidal integration (clean-clone CI of 3079ea0) two periods read
within 0.035 % of four (sf's zero-amplitude run; the other fourteen within 0.027 %). Each
run's first transient stops 70 ns into the window (the fourth edge comes at most 60 ns in at
the slowest fresh run, 66.9 MHz) and later ones 5 periods of the last f into it, which hold
four edges after a 20 % fall (the largest fall from one transient to the next in the read
bench is 15.4 %, fs at -20 C, from the 50 mV run to the 27 C calibration). A later transient
now runs 7.75 VCO periods instead of 11.25. The ripple bench runs its zero-amplitude floor at
one phase instead of four: in the CI of aaa3c39 the four zero-amplitude phases gave at most two
waveforms at each corner, the same as the quiet run's at fast and fs, so three of the four runs
only repeated another.

The whole-circuit bench sets the end of CI, because signoff starts its runs after the channel
benches and each runs two transients in turn. In the clean-clone CI of 6f91e25 everything else
had ended by 5930 s, while top at fs ran from 5119 to 7090 s and cal, whose row came last, from
5894 to 6990 s. top's transient at tt (fresh, with trapezoidal integration and the 250 MHz sine,
ngspice alone, ``rusage everything``) took 71319 Newton iterations and 768 CPU-s, only 17951 of
them to 2.99 us; most of the rest is the ring's 16-cycle window, the shortest that kw_ctrl allows.
The logic's write and read of P after done are dropped: the same write and read before the
measurement check the row's normal access, and the read of ~P after done still checks that the
test write flipped every cell (R12). Without them the transient took 66886 Newton iterations and
755 CPU-s (-6 %), with the same counts. cal_fresh's row now comes before the loop benches' rows,
so that cal starts about 400 s earlier, and ``.ci/run`` runs ``make -j3 test``, so that the
sign-off starts beside the unit tests. None of these three was measured in a whole CI.

Removing 56 devices moves ngspice's draw of mismatch for the devices that follow them, so every
mismatch sample of read is another die than before this change, and its figures cannot be
compared sample by sample with earlier runs.

The flow bench stopped under ``make -j3 test``
----------------------------------------------

CI's run of 852422a ended in SIGNOFF FAIL after 6562 s: the flow bench printed no figures, so
flow_setup, flow_hold and flow_violations had no value, while every other failed row was pending.
The clean-clone ``.ci/run`` of the same commit showed the cause in the flow's floorplan log:
``No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc``. Since 1775772
``.ci/run`` runs ``make -j3 test``; make exports ``-j3`` and its job server in MAKEFLAGS, signoff
and ``scripts/flow_bench.py`` pass the environment on, and the stock flow's Makefile then runs
its floorplan stage in parallel, which it does not support. ``signoff sim`` of the flow bench
from inside ``make -j3`` stopped the same way on 852422a.

Fix: ``scripts/flow_bench.py`` runs the stock flow without MAKEFLAGS, MFLAGS and MAKELEVEL, so
its stages run as they do from a shell. The same ``signoff sim`` from inside ``make -j3`` then
read setup slack 0.438 ns, hold slack 0.1199 ns and 0 violations, the figures of the flow run
alone. The clean-clone run of 1775772 had been stopped after 3 minutes, before the flow started,
so this was not seen before CI. The clean-clone ``.ci/run`` of 3079ea0, with the fix, exited 0 in
108 minutes; its flow bench ran under ``make -j3 test`` in 316 s and read the same three figures.
