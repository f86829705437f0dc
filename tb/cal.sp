Rocap calibration bench: residual after power-up and calibration, C1 - C2 = {mis}
* The whole IP as transistors with the calibration logic (tb/powerup.spice): VDD from 0 V, RST_N
* released after the reset time, a successive-approximation search at Cf = 1 pF, then Cf = 4 pF
* with the code held. dC = 0 throughout.
* Figures (scripts/post.tcl cal): periods (release of RST_N to DONE), residual_mv (mean of
* V(OUTP) - V(OUTN) over the whole periods left after DONE + 7 periods).
.include env.spice
.include powerup.spice
.param mis = 230e-15
.option method=gear reltol=1e-4
VDCS dc_pf 0 0
.param tstop = {trst + 32*tp}
.tran 100n {tstop} uic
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
wrdata cal.dat vd dcs done rstn
.endc
.end
