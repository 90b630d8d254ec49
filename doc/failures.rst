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
