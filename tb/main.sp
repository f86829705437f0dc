Rocap main bench: the whole IP from power-up, calibrated at Cf = 1 pF, then dC = +-100 fF
* The whole IP as transistors with the calibration logic (tb/powerup.spice): VDD from 0 V, RST_N
* released after the reset time, calibration of C1 - C2 = +230 fF at Cf = 1 pF, then Cf = 4 pF
* with the code held and the proof mass moved to dC = +100 fF and -100 fF, 10 periods each,
* stepping in the middle of phase 1 once DONE has risen (at most 16 periods after the release).
* Figures (scripts/post.tcl main): periods, err_pct = error of V(+100 fF) - V(-100 fF) against
* 4*dC*Vp/Cf with Cf at this corner's cap_cmim value. Cf is 4 pF unless the parameters cf1, cf0
* select another (tb/powerup.spice): the row main_cf2 runs it at 2 pF (cf1 = 0, cf0 = 1).
.include env.spice
.include powerup.spice
.param mis = 230e-15
.option method=gear reltol=1e-4
.param cfu = {cap_carea*25.77*25.77 + 40e-18*4*25.77}
.param t1 = {trst + 16.7*tp}
VDCS dc_pf 0 pwl(0 0 {t1} 0 {t1+100n} 0.1 {t1+10*tp} 0.1 {t1+10*tp+100n} -0.1)
.param tstop = {t1 + 20.3*tp}
.tran 100n {tstop} uic
.meas tran cf_eff param='ncf*cfu'
.meas tran vp param='0.9-0.3'
.meas tran tstop param='tstop'
.meas tran skip_periods param='7'
.control
set wr_singlescale
set wr_vecnames
* only what the figures need is kept (all nodes took 4.5 GB on the linearity bench)
save v(outp) v(outn) v(dc_pf) v(done) v(rstn)
run
let vd = v(outp) - v(outn)
let dcs = v(dc_pf) * 1e-12
let done = v(done)
let rstn = v(rstn)
wrdata main.dat vd dcs done rstn
.endc
.end
