Rocap main bench: the whole IP from power-up, calibrated at Cf = 1 pF, then dC = +-100 fF at Cf = 4 and 2 pF
* The whole IP as transistors with the calibration logic (tb/powerup.spice): VDD from 0 V, RST_N
* released after the reset time, calibration of C1 - C2 = +230 fF at Cf = 1 pF, then Cf = 4 pF
* with the code held and the proof mass moved to dC = +100 fF and -100 fF, 5 periods each,
* stepping in the middle of phase 1 once DONE has risen (14.7 periods after the release; the
* search takes 13, and one that ends after the first step fails the run: post.tcl reads only
* levels that begin after DONE);
* then CF1 CF0 go from 10 to 01 (Cf = 2 pF, at tcf, in phase 1, with the code still held) and
* dC = +100 fF and -100 fF again, 5 periods each. post.tcl reads each level's last whole period,
* which begins 4 periods (skip_periods) after the step began.
* The output read is the filter's input, BOP - BON, whose mean over whole periods is that of
* OUTP - OUTN once settled (the filter's DC gain is 1: tb/gain.sp); post.tcl averages the whole
* period after skip_periods = 4 of each level (the CDS memory, about 1/9 a period, leaves
* 0.015 % of a step).
* Figures (scripts/post.tcl main): periods, err_pct = error of V(+100 fF) - V(-100 fF) against
* 4*dC*Vp/Cf at Cf = 4 pF (cf_eff, this corner's cap_cmim value), err_cf2_pct the same at
* Cf = 2 pF (cf2_eff), the levels after tcf.
* The logic's XSPICE devices would force trtol from 7 to 1 for the whole circuit: xtrtol keeps
* it at 7 (a cal run at typ, +230 fF: the residual moved by 0.001 mV, the run 1.31 times as short;
* doc/benches.md).
.include env.spice
.include powerup.spice
.param mis = 230e-15
* reltol 1e-4, as in the first cut: at 1e-3 this bench read err_pct -1.61 % at fast against
* -1.56 % at 1e-4 and the first cut's -1.53 % (the run 1.55 times as short); the gain rows need
* their figure to 0.1 % (doc/benches.md, doc/failures.md).
.option method=gear reltol=1e-4
.param cfu = {cap_carea*25.77*25.77 + 40e-18*4*25.77}
.param t1 = {trst + 14.7*tp}
.param tcf = {t1 + 10*tp}
.param cf1b = 0
.param cf0b = 1
VDCS dc_pf 0 pwl(0 0 {t1} 0 {t1+100n} 0.1 {t1+5*tp} 0.1 {t1+5*tp+100n} -0.1
+ {tcf} -0.1 {tcf+100n} 0.1 {tcf+5*tp} 0.1 {tcf+5*tp+100n} -0.1)
.param tstop = {tcf + 10*tp}
.tran 100n {tstop} uic
.meas tran cf_eff param='ncf*cfu'
.meas tran cf2_eff param='2*cfu'
.meas tran vp param='0.9-0.3'
.meas tran tstop param='tstop'
.meas tran tcf param='tcf'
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
wrdata main.dat vd dcs done rstn
.endc
.end
