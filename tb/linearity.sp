Rocap linearity bench: nine levels of dC over -100..+100 fF at Cf = 1 pF, and a repeat level
* The whole IP as transistors, trim code 0, Cf = 1 pF (cf1 = cf0 = 0); the row runs it at
* VDD = 1.08 V. The supply ramps from 0 V and the clock starts at tclk0, one period
* (tb/refs.spice), and the IP then runs
* with dC = -100 fF: the first level's window is its last 5 periods, read in the last of them, so
* from 9.7 periods after VDD is valid (the bias, the CMFB and the CDS memory have settled). Then a
* staircase of nine equal steps of 25 fF (-100..+100 fF), 5 periods a level (post.tcl reads each
* level's last whole period, which begins 4 periods after the step began), and a
* tenth level that returns to -100 fF for 5 periods and must repeat the first (post.tcl fails the run when
* it does not: the staircase was read before it settled). Steps come in the middle of phase 1
* (t = k*tp + 0.7*tp).
* The output read is the filter's input, BOP - BON, whose mean over whole periods is that of
* OUTP - OUTN once settled (the filter's DC gain is 1: tb/gain.sp); there a level settles with
* the CDS memory alone, about 1/9 a period: after skip_periods = 4, 0.015 % of a 25 fF step and
* 0.03 % FS of the 200 fF return. The first cut read OUTP - OUTN, 10 periods a level.
* Figures (scripts/post.tcl linearity): inl_pct, gain_err_pct, repeat_pct.
.include env.spice
.include pins.spice
.param mis = 0
.param cf1 = 0
.param cf0 = 0
* reltol 1e-4, as the first cut ran: at fast, 1.08 V, this deck read inl_pct 0.480 % FS at
* 1e-3 and 0.236 % FS at 1e-4 (2026-12-24; the first cut 0.238, at 1e-4), so at 1e-3 the
* transient's error, not the circuit, set a quarter of the full scale's half a percent
* (doc/failures.md). doc/benches.md compares the figures at every corner with the first cut's.
.option method=gear reltol=1e-4
.param cfu = {cap_carea*25.77*25.77 + 40e-18*4*25.77}
* level k (k = 1..9) starts at tl0 + 5*k*tp; level 0 spans the settling periods too
.param tl0 = {tclk0 + 5.7*tp}
VDCS dc_pf 0 pwl(0 -0.1
+ {tl0+5*tp} -0.1 {tl0+5*tp+100n} -0.075 {tl0+10*tp} -0.075 {tl0+10*tp+100n} -0.05
+ {tl0+15*tp} -0.05 {tl0+15*tp+100n} -0.025 {tl0+20*tp} -0.025 {tl0+20*tp+100n} 0
+ {tl0+25*tp} 0 {tl0+25*tp+100n} 0.025 {tl0+30*tp} 0.025 {tl0+30*tp+100n} 0.05
+ {tl0+35*tp} 0.05 {tl0+35*tp+100n} 0.075 {tl0+40*tp} 0.075 {tl0+40*tp+100n} 0.1
+ {tl0+45*tp} 0.1 {tl0+45*tp+100n} -0.1)
.param tstop = {tl0 + 50*tp}
.tran 100n {tstop} uic
.meas tran cf_eff param='cfu'
.meas tran vp param='0.9-0.3'
.meas tran tstop param='tstop'
.meas tran tfirst param='tl0'
.meas tran skip_periods param='4'
.control
set wr_singlescale
set wr_vecnames
* only what the figures need is kept (all nodes took 4.5 GB on the linearity bench)
save v(xdut.bop) v(xdut.bon) v(dc_pf)
run
let vd = v(xdut.bop) - v(xdut.bon)
let dcs = v(dc_pf) * 1e-12
wrdata linearity.dat vd dcs
.endc
.end
