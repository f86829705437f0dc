Rocap calibration bench: residual after power-up and calibration, C1 - C2 = {mis}
* The whole IP as transistors with the calibration logic (tb/powerup.spice): VDD from 0 V, RST_N
* released after the reset time, a successive-approximation search at Cf = 1 pF, then Cf = 4 pF
* with the code held. dC = 0 throughout.
* The run ends 21 periods after the release, and post.tcl reads the mean over the whole periods
* from DONE + skip_periods = 4 to the end, at least 2 of them. So the bench reads a residual only
* for a search that ends within 15 periods of the release: the search takes 13 at every corner
* and imbalance simulated (rtl/rocap_cal.sv: 16 at most by design), but a search of 16 to 32
* periods, which the row cal_periods allows, fails the run with no residual read (post.tcl:
* "0 whole period(s) after done + 4 periods"), and so fails the residual rows; signoff/pending
* says so (cal-span).
* The output read is the filter's input, BOP - BON, whose mean over whole periods is that of
* OUTP - OUTN once settled (the filter's DC gain is 1: tb/gain.sp): settled with the CDS memory
* alone (about 1/9 a period), not with the filter as well.
* The logic's XSPICE devices would force trtol from 7 to 1 for the whole circuit: xtrtol keeps
* it at 7 (at typ, +230 fF: the residual moved by 0.001 mV, the run 1.31 times as short;
* doc/benches.md).
* Figures (scripts/post.tcl cal): periods (release of RST_N to DONE), residual_mv (mean of
* BOP - BON over the whole periods from DONE + 4 periods to the end).
.include env.spice
.include powerup.spice
.param mis = 230e-15
* The transient's reltol is the deck parameter rtol, set in the .control section below: 1e-4.
* At 1e-3 (this bench's setting until 2026-12-24) each of two sweeps of `make cal-sweep` (slow
* and fast, C1 - C2 from -310 to +310 fF, each case at both tolerances) stopped 2 of 18 runs
* ("timestep too small": the first, slow +310 fF in the bias's start-up and fast +230 fF 30 ns
* after CLK fell; the second, runs/cal_sweep.txt, slow -170 fF 23 ns after CLK rose and fast
* -230 fF 59 ns after CLK fell) and read every residual at fast 0.21-0.35 mV away from its 1e-4
* run, against the 0.1 mV that doc/benches.md allows; every run at 1e-4 completed, 13 periods
* each. `make cal-sweep` runs the same deck at rtol = 1e-3 beside it (--at rtol=1e-3) to show
* the difference.
.param rtol = 1e-4
.csparam cal_rtol = {rtol}
.option method=gear
VDCS dc_pf 0 0
.param tstop = {trst + 21*tp}
* Cf stays at the code that CF1 CF0 give (tb/powerup.spice): no move within the run
.param tcf = {2*tstop}
.param cf1b = {cf1}
.param cf0b = {cf0}
.tran 100n {tstop} uic
.meas tran tstop param='tstop'
.meas tran skip_periods param='4'
.meas tran run_reltol param='rtol'
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
option reltol = $&cal_rtol
* only what the figures need is kept (all nodes took 4.5 GB on the linearity bench)
save v(xdut.bop) v(xdut.bon) v(dc_pf) v(done) v(rstn)
run
let vd = v(xdut.bop) - v(xdut.bon)
let dcs = v(dc_pf) * 1e-12
let done = v(done)
let rstn = v(rstn)
wrdata cal.dat vd dcs done rstn
.endc
.end
