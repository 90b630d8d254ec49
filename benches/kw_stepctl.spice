* kalagewatch step control through the cells' flips

* A sine on a node of its own, gated on while V(RS) carries the row's test-write current,
* holds the time step short from the ramp's last part through every flip (about half the 0.3 ns
* that 125 MHz holds), so the top taken at the first cell's fold does not depend on the step.
* Trapezoidal integration needs 250 MHz: at 125 MHz HOLD - VZ read 0.4 mV high at tt, 20 mV.
* Elsewhere the truncation error sets the step, up to the 10 ns largest step of kw_tran.ctl.
* Each part only reads circuit nodes and loads none of them.
.param step_force_freq=250meg step_gate_v=20m

* envelope of V(RS): 1 ns attack, 30 ns decay
bstep_env 0 step_env i = 1m * 0.5 * ((v(vrs) - v(step_env)) + sqrt((v(vrs) - v(step_env))^2 + 1e-10))
cstep_env step_env 0 1p
rstep_env step_env 0 30k

* gated sine that truncation error control must follow
bstep_force step_force 0 v = 0.5 * (1 + tanh((v(step_env) - {step_gate_v}) / 1m)) * sin(6.283185307 * {step_force_freq} * time)
cstep_force step_force 0 1p

* Copy every storage node, bit line, the word line and the row's rail onto 10 pF (10 S into
* 0.1 ohm, a 1 ps lag), so truncation error control sees each flip. The default chgtol (10 fC)
* exceeds a storage node's whole swing, and a flip crossed in one 0.14 ns step can leave NaN in
* ngspice's Newton iterate and stop the run; 1 pF on the storage nodes alone still stopped one
* calibration step in 40 transients.
.subckt kw_step_probe node
gcopy 0 copy node 0 10
rcopy copy 0 0.1
ccopy copy 0 10p
.ends kw_step_probe

xstep_q0 xtop.xrow.xc0.q kw_step_probe
xstep_qb0 xtop.xrow.xc0.qb kw_step_probe
xstep_q1 xtop.xrow.xc1.q kw_step_probe
xstep_qb1 xtop.xrow.xc1.qb kw_step_probe
xstep_q2 xtop.xrow.xc2.q kw_step_probe
xstep_qb2 xtop.xrow.xc2.qb kw_step_probe
xstep_q3 xtop.xrow.xc3.q kw_step_probe
xstep_qb3 xtop.xrow.xc3.qb kw_step_probe
xstep_q4 xtop.xrow.xc4.q kw_step_probe
xstep_qb4 xtop.xrow.xc4.qb kw_step_probe
xstep_q5 xtop.xrow.xc5.q kw_step_probe
xstep_qb5 xtop.xrow.xc5.qb kw_step_probe
xstep_q6 xtop.xrow.xc6.q kw_step_probe
xstep_qb6 xtop.xrow.xc6.qb kw_step_probe
xstep_q7 xtop.xrow.xc7.q kw_step_probe
xstep_qb7 xtop.xrow.xc7.qb kw_step_probe
xstep_q8 xtop.xrow.xc8.q kw_step_probe
xstep_qb8 xtop.xrow.xc8.qb kw_step_probe
xstep_q9 xtop.xrow.xc9.q kw_step_probe
xstep_qb9 xtop.xrow.xc9.qb kw_step_probe
xstep_q10 xtop.xrow.xc10.q kw_step_probe
xstep_qb10 xtop.xrow.xc10.qb kw_step_probe
xstep_q11 xtop.xrow.xc11.q kw_step_probe
xstep_qb11 xtop.xrow.xc11.qb kw_step_probe
xstep_q12 xtop.xrow.xc12.q kw_step_probe
xstep_qb12 xtop.xrow.xc12.qb kw_step_probe
xstep_q13 xtop.xrow.xc13.q kw_step_probe
xstep_qb13 xtop.xrow.xc13.qb kw_step_probe
xstep_q14 xtop.xrow.xc14.q kw_step_probe
xstep_qb14 xtop.xrow.xc14.qb kw_step_probe
xstep_q15 xtop.xrow.xc15.q kw_step_probe
xstep_qb15 xtop.xrow.xc15.qb kw_step_probe
xstep_bl0 xtop.xrow.bl0 kw_step_probe
xstep_blb0 xtop.xrow.blb0 kw_step_probe
xstep_bl1 xtop.xrow.bl1 kw_step_probe
xstep_blb1 xtop.xrow.blb1 kw_step_probe
xstep_bl2 xtop.xrow.bl2 kw_step_probe
xstep_blb2 xtop.xrow.blb2 kw_step_probe
xstep_bl3 xtop.xrow.bl3 kw_step_probe
xstep_blb3 xtop.xrow.blb3 kw_step_probe
xstep_bl4 xtop.xrow.bl4 kw_step_probe
xstep_blb4 xtop.xrow.blb4 kw_step_probe
xstep_bl5 xtop.xrow.bl5 kw_step_probe
xstep_blb5 xtop.xrow.blb5 kw_step_probe
xstep_bl6 xtop.xrow.bl6 kw_step_probe
xstep_blb6 xtop.xrow.blb6 kw_step_probe
xstep_bl7 xtop.xrow.bl7 kw_step_probe
xstep_blb7 xtop.xrow.blb7 kw_step_probe
xstep_bl8 xtop.xrow.bl8 kw_step_probe
xstep_blb8 xtop.xrow.blb8 kw_step_probe
xstep_bl9 xtop.xrow.bl9 kw_step_probe
xstep_blb9 xtop.xrow.blb9 kw_step_probe
xstep_bl10 xtop.xrow.bl10 kw_step_probe
xstep_blb10 xtop.xrow.blb10 kw_step_probe
xstep_bl11 xtop.xrow.bl11 kw_step_probe
xstep_blb11 xtop.xrow.blb11 kw_step_probe
xstep_bl12 xtop.xrow.bl12 kw_step_probe
xstep_blb12 xtop.xrow.blb12 kw_step_probe
xstep_bl13 xtop.xrow.bl13 kw_step_probe
xstep_blb13 xtop.xrow.blb13 kw_step_probe
xstep_bl14 xtop.xrow.bl14 kw_step_probe
xstep_blb14 xtop.xrow.blb14 kw_step_probe
xstep_bl15 xtop.xrow.bl15 kw_step_probe
xstep_blb15 xtop.xrow.blb15 kw_step_probe
xstep_wl xtop.xrow.wl kw_step_probe
xstep_vddar xtop.vddar kw_step_probe
