Rocap gain bench: incremental gain at Cf = 4 pF, dC = 0, +100 fF, -100 fF
* The whole IP as transistors (tb/env.spice), trim code 0, Cf = 4 pF (tb/pins.spice).
* dC steps in the middle of phase 1 (the reset), after 10 periods at each level: the output
* filter (15-30 kHz) and the CDS memory (1/9 a period) settle in the first periods of each
* level, and post.tcl averages the last whole periods. It writes gain.dat (vd, dcs) and prints
* cf_eff, the corner's Cf from its cap_cmim value, and vp.
* Figures (scripts/post.tcl gain): err_pos_pct, err_neg_pct, vzero_mv, vpos_mv, vneg_mv.
.include env.spice
.include pins.spice
.param mis = 0
.option method=gear reltol=1e-4
* Cf unit: 25.77 um square (spice/feedback.spice) at this corner's cap_cmim area value
.param cfu = {cap_carea*25.77*25.77 + 40e-18*4*25.77}
VDCS dc_pf 0 pwl(0 0 {10.7*tp} 0 {10.7*tp+100n} 0.1 {20.7*tp} 0.1 {20.7*tp+100n} -0.1)
.tran 100n {30*tp}
.meas tran cf_eff param='4*cfu'
.meas tran vp param='0.9-0.3'
.meas tran tstop param='30*tp'
.meas tran skip_periods param='7'
.control
set wr_singlescale
set wr_vecnames
run
let vd = v(outp) - v(outn)
let dcs = v(dc_pf) * 1e-12
wrdata gain.dat vd dcs
.endc
.end
