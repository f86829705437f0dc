Rocap linearity bench: nine levels of dC over -100..+100 fF at Cf = 1 pF
* The whole IP as transistors, trim code 0, Cf = 1 pF (cf1 = cf0 = 0). A staircase of nine
* equal steps of 25 fF, 6 periods a level, changing in the middle of phase 1: the filter's lag
* is the same at every level of an even staircase, so it moves the line, not the deviation.
* Figures (scripts/post.tcl linearity): inl_pct, gain_err_pct.
.include env.spice
.include pins.spice
.param mis = 0
.param cf1 = 0
.param cf0 = 0
.option method=gear reltol=1e-4
.param cfu = {cap_carea*25.77*25.77 + 40e-18*4*25.77}
VDCS dc_pf 0 pwl(0 -0.1 {8.7*tp} -0.1 {8.7*tp+100n} -0.075 {14.7*tp} -0.075 {14.7*tp+100n} -0.05
+ {20.7*tp} -0.05 {20.7*tp+100n} -0.025 {26.7*tp} -0.025 {26.7*tp+100n} 0 {32.7*tp} 0
+ {32.7*tp+100n} 0.025 {38.7*tp} 0.025 {38.7*tp+100n} 0.05 {44.7*tp} 0.05 {44.7*tp+100n} 0.075
+ {50.7*tp} 0.075 {50.7*tp+100n} 0.1)
.tran 100n {57*tp} uic
.meas tran cf_eff param='cfu'
.meas tran vp param='0.9-0.3'
.meas tran tstop param='57*tp'
.meas tran skip_periods param='3'
.control
set wr_singlescale
set wr_vecnames
run
let vd = v(outp) - v(outn)
let dcs = v(dc_pf) * 1e-12
wrdata linearity.dat vd dcs
.endc
.end
