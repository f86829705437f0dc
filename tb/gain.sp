Rocap gain bench: incremental gain at Cf = 4 pF, dC = 0, +100 fF, -100 fF
* The whole IP as transistors (tb/env.spice), trim code 0, Cf = 4 pF (tb/pins.spice).
* The supply ramps from 0 V over the first period with the clock held, then the clock runs
* (tb/refs.spice); dC = 0 for 9.7 periods, then +100 fF and -100 fF
* for 5 periods each, stepping in the middle of phase 1 (the reset). post.tcl reads each level's
* last whole period, which begins 4 periods (skip_periods) after the step began (the step's
* 100 ns edge counted in: scripts/measure.tcl, rocap::settled).
* The output read is the output filter's input, the buffers' outputs BOP - BON: the filter
* (spice/lpf.spice: rppd and cap_cmim, loaded by the 2 pF pads and a comparator's gates) has no
* DC path but its own, so its DC gain is 1 (the model bench's lpf block bench prints it, gdc, at
* every corner), and over whole periods of a settled level the mean of OUTP - OUTN equals the
* mean of BOP - BON. Read there, a level settles with the CDS memory alone (about 1/9 a period:
* 4 periods leave 0.015 % of a step), not with the filter's 5-11 us as well.
* On the first level, which begins with the data, the whole periods after settle_periods = 8
* from the start are read (the supply ramp, then the bias, the SC CMFB
* and the CDS memory from power-up, 7 periods of the clock): the zero level's mean over period 8
* was within 0.007 / 0.007 / 0.013 mV (typ / slow / fast) of period 10's and 0.016 mV of period
* 11's (this bench, 2026-12-24; 0.05 % of the 27-34 mV steps: doc/benches.md).
* The levels are counts of periods at any clock (250 kHz too: read before the filter, they need
* no longer). It writes gain.dat (vd, dcs) and prints cf_eff, the corner's Cf from its cap_cmim
* value, vp, skip_periods and settle_periods.
* Figures (scripts/post.tcl gain): err_pos_pct, err_neg_pct, vzero_mv, vpos_mv, vneg_mv.
.include env.spice
.include pins.spice
.param mis = 0
* reltol 1e-4, as in the first cut: at 1e-3 this bench read gain_pos -1.81 % at fast against
* -1.55 % at 1e-4 and the first cut's -1.56 % (the run 1.56 times as short); the gain rows need
* their figure to 0.1 % (doc/benches.md, doc/failures.md).
.option method=gear reltol=1e-4
* Cf unit: 25.77 um square (spice/feedback.spice) at this corner's cap_cmim area value
.param cfu = {cap_carea*25.77*25.77 + 40e-18*4*25.77}
.param t1 = {9.7*tp}
.param t2 = {t1 + 5*tp}
.param tstop = {t2 + 5*tp}
VDCS dc_pf 0 pwl(0 0 {t1} 0 {t1+100n} 0.1 {t2} 0.1 {t2+100n} -0.1)
.tran 100n {tstop} uic
.meas tran cf_eff param='4*cfu'
.meas tran vp param='0.9-0.3'
.meas tran tstop param='tstop'
.meas tran skip_periods param='4'
.meas tran settle_periods param='8'
.control
set wr_singlescale
set wr_vecnames
* only what the figures need is kept (all nodes took 4.5 GB on the linearity bench)
save v(xdut.bop) v(xdut.bon) v(dc_pf)
run
let vd = v(xdut.bop) - v(xdut.bon)
let dcs = v(dc_pf) * 1e-12
wrdata gain.dat vd dcs
.endc
.end
