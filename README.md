# kalagewatch

kalagewatch is an aging monitor for one 16-cell row of a frame-buffer SRAM on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). It measures the NBTI drift of the row's pull-up
devices by their write current. With test high, the row's supply current flows through an rsil
sense resistor while the row is written with the complement of the data it held, so every aged
pull-up fights its access device. In test mode the word line ramps at about 1 V/us, so the fight
is quasi-static and the row current tops at the pull-ups' current when the cells flip. An I-V
stage and a peak detector hold that top, and a current-starved ring VCO, held still during the
capture, turns it into a frequency. The logic counts the frequency in a gated window and
subtracts the fresh count of the same die, row and held pattern.

```
 VDDA ──┬──────────[kw_hdr: header MH, off while TEST]─────────┬── VDDAR (cell rail, 2.4 pF)
        └─[RS]─ VSNS ─[kw_hdr: steering MS, on while TEST]─────┘      │
          kw_ivs                                      16 x kw_bitcell ── WL ◄── kw_wldrv (1 V/us in test)
            │ VIV, VZ                                 16 x kw_colio, kw_arrload (other 63 rows)
            ▼
          kw_pkd ── HOLD ──► kw_vco ── VCO_OUT ──► kw_ctrl (en, test, pd_rst, twr, run; count, delta)
            ▲                   ▲ RUN
            └──── kw_bias (beta multiplier, start-up, EN) ─── IWLT to kw_wldrv
```

A positive threshold shift of a pull-up lowers its current, so aging lowers the held peak, the
frequency and the count. Each die is calibrated once at 27 C and 1.20 V with a 30 mV step of its
array supply, and a shift is read as `-(delta / fresh) / (k x S_V x r(VDDA))`; the datasheet
(`doc/datasheet.rst`) gives the procedure, the sequence and the ports.

## Results

Every figure below is from a simulation with kw_ivs and kw_pkd as extracted from their layouts
and the other blocks as schematics with estimated wire loads. The last column names the run.
"CI of af42833" is the sign-off run inside the clean-clone `.ci/run` of af42833 with an empty
HOME; every figure the README takes from it was compared with the clean-clone run of 6e12f07
before it and is the same (the decks did not change in between). "CI of d2e80cf" is the
clean-clone run before the peak detector's repair. Rows marked open are in `signoff/pending`
with their reason.

| Row | Limit | Result | Corners | Status | Run |
|---|---|---|---|---|---|
| shift20 | >= 1 % | 2.88 tt, 4.12 slow, 2.66 fast, 3.29 fs; 3.24 sf from a run voided by a 'timestep too small' | all | open | CI of af42833 |
| monotonic | >= 0 % | smallest step 1.30 tt, 1.83 slow, 0.91 fast, 0.48 fs; 1.29 sf from the voided run | all | open | CI of af42833 |
| read50 | <= 15 mV | missed: 22.5 mV at 27 C sample 6; the other 20 measured runs 0.25 to 7.67 mV; sample 3 voided at the flip at -20, 27 and 85 C | tt, 8 samples, -20/27/85 C | open | CI of af42833 |
| read50_corners | <= 15 mV | 0.05 to 7.77 mV in eleven runs (worst sf -20 C); sf 27 C voided at the flip | slow, fast, sf, fs at -20/27/85 C | open | CI of af42833 |
| read5 (stretch) | <= 2 mV | 0.29 to 2.08 mV in seven samples (sample 3 voided) | tt 27 C, 8 samples | printed | CI of af42833 |
| ripple | < 5 mV | 4.50 tt, 7.69 slow, 9.92 fast, 6.63 sf, 6.10 fs, against a quarter of a 20 mV run's change | all | open | CI of af42833 |
| header_drop | <= 10 mV | 0.95 mV | slow, 85 C | met | CI of af42833 |
| measure_current | <= 400 uA | 213.3 uA over the product's sequence (logic not counted) | tt | met | CI of af42833 |
| gated_leakage | <= 50 nA | 22.2 nA | fast, 85 C | met | CI of af42833 |
| function_typical | >= 0.05 %/mV | 0.140 %/mV (fresh 43, aged 40 in a 16-cycle window) | tt | met | CI of af42833 |
| function_corners | 0 failures | 0 at every corner (fresh 21 to 61, delta -2 to -4; P, ~P and P read back) | all | met | CI of af42833 |
| peak_loop_stability | >= 45 deg | 59.8 tt, 64.4 slow, 51.4 fast, 61.2 sf, 54.2 fs, each at 75 nA of charge | all | met | CI of af42833 |
| bias_startup | >= 1 uA | 1.25 to 2.75 uA (worst slow) | all | met | CI of af42833 |
| pkd_droop (own) | <= 1 mV | 0.28 fast, 0.09 fs | fast, fs at 85 C | met | CI of af42833 |
| cal_fresh (own) | <= 2 % | k = 0.659 regenerated from the cal run at tt (moved 4.27 % from 0.689 before), supply correction 1.242 at 1.08 V and 0.917 at 1.32 V | tt | met | make calibrate |
| logic_reset | 0 unknown | 0 | - | met | CI of af42833 |
| flow_setup / flow_hold / flow_violations | >= 0 / >= 0 / 0 | 0.331 ns / 0.114 ns / 0 | slow and fast libraries | met | CI of af42833 |
| kw_ivs (kw_ivs.toml) | DRC, LVS, 1.70 <= G <= 1.78 | 0 errors, match, G 1.732 to 1.745 | tt, slow, fast | met | CI of d2e80cf |
| kw_pkd (kw_pkd.toml) | DRC, LVS, capture within 3 % | 0 errors, match, 0.90 to 1.10 % | tt, slow, fast | met | signoff run of 13b8857 |
| model_agreement, logic_bench | | not built | | open | |

The channel itself reads the row: over 0 to 100 mV the counted frequency falls 15.9 % at tt and
16.1 % at sf, monotonic in every 10 mV step at every corner. What stays open is mostly
numerical: at the onset of a cell's flip a Newton attempt overflows, and because ngspice's OSDI
models are evaluated at the last iterate, every smaller retry starts from the NaN it left;
ngspice stops with 'timestep too small' and signoff voids the run, although the bench's rerun
with a 0.5 ns step finishes (doc/failures.rst, "Runs voided at the cells' flip"). Which runs
stop changes with any change to the circuit or the settings: on af42833 chan at sf, read at tt
sample 3 (-20, 27 and 85 C) and at sf 27 C. The ripple through kw_bias (met at tt only) and one
mismatch sample that reads 50 mV as 72.5 mV at 27 C are the other open rows; that sample's
miss is the benches' 1 ns largest step, which lumps seven or eight cells' flips into one step
(at 0.05 ns its cells flip one by one and it moves like the other samples; doc/failures.rst,
"One mismatch sample reads 50 mV as 72.5 mV"). At that step, run as ngspice alone on the
sign-off's decks, sample 6 reads 50 mV as 52.28 mV and sample 3 at 27 C, voided at 1 ns, as
51.34 mV; the step is not in the benches yet, because every channel row and k would have to be
run again with it. The whole circuit's
fresh count at tt (43 in 16 cycles) agrees with chan's f(0) (138.2 MHz, 44.2 counts) within the
count's quantisation and the window's first synchronised edge.

The clean-clone `.ci/run` of af42833 (empty HOME, CI=true) exited 0 in 88 minutes on 8 cores
(the sign-off's spec group 5179 s), far over the 30-minute aim, with read's 36 runs of four or
five transients the largest part: kalagewatch SIGNOFF OPEN (13 of 20 spec items passed, every
failure on the pending list, both planted faults caught), kw_ivs and kw_pkd SIGNOFF PASS. Its
notes say that chan at slow, read at slow -20 C and ripple at slow reached their operating point
only through ngspice's transient fallback; chan's and read's runs check that the test write
flipped the row, and it did in every transient of those two; the ripple bench has no such check.

Records outside CI, each from its own make target (outside the sign-off configuration):

- Reading noise, an estimate from `.noise` (`make noise` on c00b5d0, tt, 27 C): 3.06 mV rms of
  shift against the plan's 1 mV budget, 3.00 mV of it from the capture (HOLD carries 593 uV
  while the peak loop tracks); open as `noise_estimate`.
- Case C4, a fresh count taken under ~P and read under P (`make c4` on ae6505b, tt, 27 C): a
  false shift of -2.30 mV at the nominal point and 11.3 mV rms over mismatch samples 1, 2, 3, 5
  and 6; sample 4 voided at the cells' flip. The datasheet's rule: store the fresh count by row
  and held pattern. Open as `review_c4`.
- The crossings of process, supply and temperature (`make crossings`, `make crossings-chan`,
  doc/crossings.rst): at VDDA 1.32 V with VDDM 1.08 V at -20 C the channel gives shift20 2.43 %
  (ss) and 2.18 % (sf) and monotonic 1.01 and 0.68 %; the misses there are listed as
  `crossings` and `vco_range`.
- k per process at 27 C (`signoff sim` of cal at slow, fast, sf and fs on 0a6b3fd, read from
  its logs): 0.659 tt, 0.704 ss, 0.657 ff, 0.627 sf, 0.732 fs (doc/datasheet.rst); its spread
  is beyond the plan's 5 %, which `read50_corners` records.

## Levels

The whole channel at 0 mV of aging (chan, CI of af42833, extracted kw_ivs and kw_pkd; sf from
the log of its run voided at 60 mV):

| Quantity | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| V(RS) at the top, mV | 72.2 | 38.8 | 114.8 | 50.7 | 95.9 |
| VIV - VZ at the top, mV | 127.0 | 67.7 | 196.2 | 87.1 | 168.1 |
| HOLD - VZ, mV | 124.8 | 65.4 | 191.5 | 84.6 | 164.5 |
| held fraction (HOLD - VZ)/(VIV - VZ) | 0.983 | 0.967 | 0.976 | 0.971 | 0.979 |
| its spread over 0 to 100 mV, % | 1.09 | 0.85 | 0.77 | 1.21 | 1.33 |
| f at 0 / 100 mV, MHz | 138.2 / 116.3 | 66.8 / 52.7 | 199.6 / 172.3 | 109.9 / 92.2 | 143.1 / 121.1 |
| bias core current, uA | 4.68 | 3.51 | 6.14 | 4.35 | 4.99 |

The row current topped 0.47 us (fast) to 1.06 us (slow) after the test write started, on the
chain before the peak detector's repair (not re-measured since). The levels
of the blocks at the crossings of process, supply and temperature are in `doc/crossings.rst`.

## Blocks

| Block | File | Ports | Drawn |
|---|---|---|---|
| kw_bitcell | xschem/kw_bitcell.sch | BL BLB WL VDDC VSS | no |
| kw_colio | xschem/kw_colio.sch | BL BLB PRE_N WE D SAE Q VDDA VSS | no |
| kw_wldrv | xschem/kw_wldrv.sch | WLI TEST IWLT WL VDDA VSS | no |
| kw_arrload | xschem/kw_arrload.sch | BL0..BL15 BLB0..BLB15 VDDAR VSS | no |
| kw_hdr | xschem/kw_hdr.sch | VDDA VSNS VDDAR TEST VSS | no |
| kw_ivs | xschem/kw_ivs.sch | VDDA VSNS VIV VZ ISNK EN VSS | layout/kw_ivs.tcl |
| kw_pkd | xschem/kw_pkd.sch | VIV HOLD PD_RST ITAIL ILIM EN VDDM VSS | layout/kw_pkd.tcl |
| kw_vco | xschem/kw_vco.sch | HOLD VZ ITAIL IMIN EN RUN VCO_OUT VDDM VSS | no |
| kw_bias | xschem/kw_bias.sch | EN ISNK ITAIL_PK ILIM ITAIL_VCO IMIN IWLT VDDM VSS | no |
| kw_row16 | spice/kw_row16.spice | row of 16 cells with its periphery and array load | |
| kw_monitor | spice/kw_monitor.spice | header, I-V stage, peak detector, VCO and bias | |
| kw_top | spice/kw_top.spice | row and monitor | |
| kw_ctrl | rtl/kw_ctrl.sv | sequencer and gated-window counter | flow/ (ORFS) |

kw_bias sinks a reference current from each of its outputs, and every consumer mirrors it
locally. VDDA feeds the array, the row periphery, kw_hdr and kw_ivs; VDDM feeds kw_pkd, kw_vco
and kw_bias; the logic runs on VDDD. kw_vco, kw_bias and kw_pkd gate their supplies with a pMOS
switch at L = 0.5 um, kw_ivs with a stacked footer. kw_ivs and kw_pkd are drawn by Magic scripts
(`make layout`) and signed off on their own by `signoff/kw_ivs.toml` and `signoff/kw_pkd.toml`;
every row of `signoff/kalagewatch.toml` simulates their extracted netlists. The wires between
the blocks stay estimated (`spice/kw_monitor.spice`), because the top level is not drawn.

![kw_ivs](doc/kw_ivs_layout.png)
![kw_pkd](doc/kw_pkd_layout.png)

## Use

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with the PSP OSDI models, xschem,
Magic, Icarus Verilog, OpenROAD-flow-scripts, Python 3 with numpy, scipy, pytest and klayout,
and `signoff`, the project's sign-off command, installed on the machine. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`.

```
make              # netlists, layouts, then the whole circuit at tt with its logic
make test         # unit tests, the logic testbench, the layout rules, signoff run on every configuration
make calibrate    # cal/kcal.inc (k and the supply correction) from the cal bench at tt
python3 scripts/calibrate.py --reuse   # the same from the last cal run's log, while that run is voided
make blocks CORNER=slow      # the block benches of benches/blocks.toml at one corner
make crossings    # the block benches at the crossings of benches/crossings.toml (doc/crossings.rst)
make crossings-chan   # the whole channel at VDDA 1.32 V with VDDM 1.08 V, ss and sf at -20 C
make noise        # reading-noise estimate from .noise at tt (benches/noise.toml, doc/datasheet.rst)
make c4           # fresh counts under P and ~P on one die, nominal and 6 mismatch samples at tt (benches/c4.toml)
make uneven       # unevenly aged rows read as the product reads them, at tt (benches/uneven.toml, doc/uneven_aging.rst)
python3 scripts/cost_table.py build/signoff/kalagewatch/spec chan read ripple cal top   # cost of the channel benches after a sign-off run
```

`make` prints the fresh count, the 50 mV aged count, delta and the counted shift per mV.
`.ci/run` installs the Python packages, builds from the sources and runs `make test`, then prints
`signoff/pending`.

## Benches

The benches are plain ngspice decks in `benches/`, run by `signoff` at the five corners of
`signoff/kalagewatch.limits.toml`. The channel decks share `benches/kw_chan_top.spice` and
`benches/kw_stim.spice`, which holds kw_ctrl's sequence in clk cycles and drives every pin
through kit buffers, and these control files: `kw_drawn.ctl` reads the stressed pull-ups' drawn
`delvto`, `kw_age.ctl` sets it to the drawn value plus the shift, `kw_measure.ctl` runs one
measurement, `kw_tran.ctl` its transient and `kw_flips.ctl` the flip check. Each run first
writes P with a normal write, checks that the test write flipped all 16 cells, prints V(RS), VIV
and HOLD at the capture, the held fraction and the bias current, and takes f as the mean over
four VCO periods from the window's second rising edge. `scripts/kwmeas.py` holds the
measurement code and `tests/` its tests.

Every channel deck, the calibration and the whole-circuit bench use one step control
(`benches/kw_stepctl.spice`, `doc/convergence.rst`). The top of the row current is the fold of
the first cell's flip, so the peak taken depends on how the simulator steps through it. A sine
on a node of its own, gated on by an envelope of V(RS), holds the step near 0.3 ns from the
ramp's last part through every flip, and copies of the storage nodes, bit lines, word line and
row rail onto 10 pF let truncation error control see each flip. A 10 ns largest step serves the
rest of the run. Neither part loads a node of the circuit.

| Bench | What it runs | Rows |
|---|---|---|
| chan | shifts 0 to 100 mV in 10 mV steps | shift20, monotonic |
| read | the die's calibration at 27 C and 1.20 V, then 0 and 50 mV (and 5 mV at 27 C) at the run's supply and temperature; 8 mismatch samples at tt | read50, read50_corners, read5 |
| ripple | 20 mV, 10 MHz on VDDM at four phases referred to the cells' flip, f over two ripple periods, and a 5 mV shift | ripple |
| hdr | normal write of ~P into all 16 cells with test low | header_drop |
| power | one measurement by phases, averaged over the product's sequence with a 2000-cycle window | measure_current |
| leak | the gated state after a measurement, per block from a transient | gated_leakage |
| top | whole circuit with kw_ctrl in Icarus through d_cosim: P written and read, fresh, then 50 mV aged with the fresh count loaded, ~P read back, P restored and read | function_typical, function_corners |
| pkd_loop | loop gain of kw_pkd biased by kw_bias, charger current and VIV swept | peak_loop_stability |
| start | fast and slow supply ramps, VDDA after VDDM, an enable toggle, each output into its real consumer | bias_startup |
| droop | kw_pkd alone holding over the 40 us window | pkd_droop (the project's own) |
| cal | k and the supply correction at 27 C against `cal/kcal.inc` | cal_fresh (the project's own) |
| logic, flow | the reset test in Icarus; ORFS on ihp-sg13g2, slow and fast, 5 % derate | logic_reset, flow_* |
| c4 | fresh f with the row holding P and with it holding ~P (`held_inverse` of the stimulus), and 20 mV on P's pull-ups for the die's sensitivity; nominal and 6 mismatch samples at tt 27 C (`benches/c4.toml`, outside the sign-off configuration) | none; the design review's case C4 |
| blk_* | block benches of the leaves (`benches/blocks.toml`), outside the sign-off configuration | |
| noise | `.noise` of the monitor at the top of the test write and in the window, at tt (`benches/noise.toml`, `make noise`), outside the sign-off configuration | |

The top bench runs two ngspice processes, because ngspice 45 cannot run a second transient with
the same d_cosim instance. The planted faults are `tests/faults/bias_footer_enable.patch` (the
bias core's footer on the inverted enable; fails bias_startup), `tests/faults/ctrl_delta_reset.patch`
(delta's reset dropped; fails logic_reset) and `tests/faults/ivs_layout_bulk_via.patch` (the
vias from kw_ivs's ring pads to their bulk wires left out; fails its LVS).
`scripts/layout_rules.py` measures LU.b and the wide-metal spacing rules on both drawn blocks in
`make test` (`make rules`).
