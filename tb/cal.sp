Rocap calibration bench: residual after power-up and calibration, C1 - C2 = {mis}
* The whole IP as transistors with the calibration logic (tb/powerup.spice): VDD from 0 V, RST_N
* released after the reset time, a successive-approximation search at Cf = 1 pF, then Cf = 4 pF
* with the code held. dC = 0 throughout. The run ends 21 periods after the release: the search
* takes 13 at every corner simulated (16 by design: rtl/rocap_cal.sv), and post.tcl reads the
* whole periods from DONE + skip_periods = 4 to the end, at least 1; a search slower than 16
* periods leaves none, and the run fails, short of the row's 32 (the bench errs on the side of
* failing).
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
* reltol 1e-3, ngspice's default (the first cut ran 1e-4): the breakpoints of tb/steps.spice,
* not the tolerance, carry the latches' decisions; doc/benches.md compares this bench's figures
* at every corner with the first cut's, which ran at 1e-4.
.option method=gear reltol=1e-3
VDCS dc_pf 0 0
.param tstop = {trst + 21*tp}
* Cf stays at the code that CF1 CF0 give (tb/powerup.spice): no move within the run
.param tcf = {2*tstop}
.param cf1b = {cf1}
.param cf0b = {cf0}
.tran 100n {tstop} uic
.meas tran tstop param='tstop'
.meas tran skip_periods param='4'
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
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
