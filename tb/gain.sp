Rocap gain bench: incremental gain at Cf = 4 pF, dC = 0, +100 fF, -100 fF
* The whole IP as transistors (tb/env.spice), trim code 0, Cf = 4 pF (tb/pins.spice).
* The supply ramps from 0 V (tb/refs.spice); dC = 0 for npl + 4.7 periods, then +100 fF and
* -100 fF for npl periods each, stepping in the middle of phase 1 (the reset). The output filter
* (15-30 kHz: a time constant of 5-11 us) and the CDS memory (1/9 a period) settle in the first
* 70 us of each level, and post.tcl averages the whole periods after them. The levels last a
* time, not a count of periods: npl = 10 periods at 100 kHz, 25 at 250 kHz (10 periods at
* 250 kHz left the filter 1 % short of its level). It writes gain.dat (vd, dcs) and prints
* cf_eff, the corner's Cf from its cap_cmim value, vp and skip_periods.
* Figures (scripts/post.tcl gain): err_pos_pct, err_neg_pct, vzero_mv, vpos_mv, vneg_mv.
.include env.spice
.include pins.spice
.param mis = 0
.option method=gear reltol=1e-4
* Cf unit: 25.77 um square (spice/feedback.spice) at this corner's cap_cmim area value
.param cfu = {cap_carea*25.77*25.77 + 40e-18*4*25.77}
.param npl = {floor(fclk*1e-4 + 0.5)}
.param t1 = {(npl + 4.7)*tp}
.param t2 = {t1 + npl*tp}
.param tstop = {t2 + (npl - 0.7)*tp}
VDCS dc_pf 0 pwl(0 0 {t1} 0 {t1+100n} 0.1 {t2} 0.1 {t2+100n} -0.1)
.tran 100n {tstop} uic
.meas tran cf_eff param='4*cfu'
.meas tran vp param='0.9-0.3'
.meas tran tstop param='tstop'
.meas tran skip_periods param='floor(0.7*npl + 0.5)'
.control
set wr_singlescale
set wr_vecnames
* only what the figures need is kept (all nodes took 4.5 GB on the linearity bench)
save v(outp) v(outn) v(dc_pf)
run
let vd = v(outp) - v(outn)
let dcs = v(dc_pf) * 1e-12
wrdata gain.dat vd dcs
.endc
.end
