Rocap linearity bench: nine levels of dC over -100..+100 fF at Cf = 1 pF, and a repeat level
* The whole IP as transistors, trim code 0, Cf = 1 pF (cf1 = cf0 = 0); the row runs it at
* VDD = 1.08 V. The supply ramps from 0 V in tramp = 10 us (tb/refs.spice) and the IP then runs
* 10 periods before the first level is read, so the bias, the CMFB and the CDS memory have
* settled: dC = -100 fF from the start, and the first level's 10 periods begin after them. Then
* a staircase of nine equal steps of 25 fF (-100..+100 fF), 10 periods a level, and a tenth level
* that returns to -100 fF for 10 periods and must repeat the first (post.tcl fails the run when
* it does not: the staircase was read before it settled). Steps come in the middle of phase 1
* (t = k*tp + 0.7*tp with tramp = one period at 100 kHz): the filter's lag is the same at every
* level of an even staircase, so it moves the line, not the deviation.
* Figures (scripts/post.tcl linearity): inl_pct, gain_err_pct, repeat_pct.
.include env.spice
.include pins.spice
.param mis = 0
.param cf1 = 0
.param cf0 = 0
.option method=gear reltol=1e-4
.param cfu = {cap_carea*25.77*25.77 + 40e-18*4*25.77}
* level k (k = 0..9) starts at tl0 + 10*k*tp; level 0 spans the 10 settling periods too
.param tl0 = {tramp + 10.7*tp}
VDCS dc_pf 0 pwl(0 -0.1
+ {tl0+10*tp} -0.1 {tl0+10*tp+100n} -0.075 {tl0+20*tp} -0.075 {tl0+20*tp+100n} -0.05
+ {tl0+30*tp} -0.05 {tl0+30*tp+100n} -0.025 {tl0+40*tp} -0.025 {tl0+40*tp+100n} 0
+ {tl0+50*tp} 0 {tl0+50*tp+100n} 0.025 {tl0+60*tp} 0.025 {tl0+60*tp+100n} 0.05
+ {tl0+70*tp} 0.05 {tl0+70*tp+100n} 0.075 {tl0+80*tp} 0.075 {tl0+80*tp+100n} 0.1
+ {tl0+90*tp} 0.1 {tl0+90*tp+100n} -0.1)
.param tstop = {tl0 + 100*tp}
.tran 100n {tstop} uic
.meas tran cf_eff param='cfu'
.meas tran vp param='0.9-0.3'
.meas tran tstop param='tstop'
.meas tran tfirst param='tl0'
.meas tran skip_periods param='7'
.control
set wr_singlescale
set wr_vecnames
* only what the figures need is kept (all nodes took 4.5 GB on the linearity bench)
save v(outp) v(outn) v(dc_pf)
run
let vd = v(outp) - v(outn)
let dcs = v(dc_pf) * 1e-12
wrdata linearity.dat vd dcs
.endc
.end
