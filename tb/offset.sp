Rocap offset bench: output offset after CDS, before trim, at Cf = 4 pF
* The whole IP as transistors with C1 = C2 and the trim code at zero, Cf = 4 pF. The logic is
* not in this bench: tb/pins.spice ties T5..T0 and CALF low through 10 kohm, the levels that
* the logic drives while RST_N is held low. One mismatch sample per run (the row's samples draw them).
* The supply ramps from 0 V (tb/refs.spice). Figure (scripts/post.tcl offset): vout_mv, the mean
* of the output over the whole period after 7 periods of power-up and settling. The run ends
* half a period after that one: the data begin at ngspice's first step (80 ps), not at 0, so a
* run of exactly 8 periods holds no whole eighth period. The output
* read is the filter's input, BOP - BON, whose mean over whole periods is that of OUTP - OUTN
* once settled (the filter's DC gain is 1: tb/gain.sp). At slow, nominal sample, the period
* means were 0.1475, 0.1402 and 0.1365 mV in periods 7, 8 and 9 and 0.1326 mV in period 15
* (doc/benches.md, settings tried by hand): the first cut's 16 periods read 0.013 and 0.014 mV
* less than this bench on samples 1 and 2.
* reltol 1e-4, as in the first cut: the comparator strobes every period on inputs a few mV
* apart, so the StrongARM regenerates slowly from near balance, and at 1e-3 two of 30 samples at
* slow stopped there with "timestep too small" (22.6 and 23.4 ns after CLK rose; both ran at
* 1e-4: doc/failures.md).
.include env.spice
.include pins.spice
.param mis = 0
.option method=gear reltol=1e-4
VDCS dc_pf 0 0
.tran 100n {8.5*tp} uic
.meas tran tstop param='8.5*tp'
.meas tran skip_periods param='7'
.control
set wr_singlescale
set wr_vecnames
* only what the figures need is kept (all nodes took 4.5 GB on the linearity bench)
save v(xdut.bop) v(xdut.bon) v(dc_pf)
run
let vd = v(xdut.bop) - v(xdut.bon)
let dcs = v(dc_pf) * 1e-12
wrdata offset.dat vd dcs
.endc
.end
