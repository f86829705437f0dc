Rocap offset bench: output offset after CDS, before trim, at Cf = 4 pF
* The whole IP as transistors with C1 = C2 and the trim code at zero, Cf = 4 pF. The logic is
* not in this bench: tb/pins.spice ties T5..T0 and CALF low through 10 kohm, the levels that
* the logic drives while RST_N is held low. One mismatch sample per run (the row's samples draw them).
* The supply ramps from 0 V with the clock held, and the clock runs from the first whole period
* (tb/refs.spice). Figure (scripts/post.tcl offset): vout_mv, the mean of the output over the
* whole period after 5 periods of power-up and settling, 4 of them with the clock running: the
* run's last period, 5 to 6 (post.tcl reads the last whole periods of a segment). The output read is the filter's
* input, BOP - BON, whose mean over whole periods is that of OUTP - OUTN once settled (the
* filter's DC gain is 1: tb/gain.sp). Settling, over the 30 mismatch samples at slow (this bench
* run to 8.5 periods, 2026-12-24, doc/benches.md): the mean over period 5 was within 0.048 mV
* of period 7's in every sample (period 6: 0.017 mV), and mean +- 3 sigma moved by 0.045 mV; the
* first cut's 16 periods read 0.013 and 0.014 mV less than period 7 on samples 1 and 2.
* reltol 1e-3. The comparator strobes every period on inputs a few mV apart, so the StrongARM
* regenerates slowly from near balance: at 1e-3 two of 30 samples at slow stopped there with
* "timestep too small" (22.6 and 23.4 ns after CLK rose, 2026-12-24: doc/failures.md), so did 2
* of 30 again with the clock held through the supply ramp, and 2 more in the ramp, and with
* breakpoints every 1 ns through the decision one sample still stopped, 0.23 us after the ramp;
* the bench ran at 1e-4 since. With the breakpoints of tb/steps.tcl as they are now (through
* the supply ramp and the bias's start-up, and every 1 ns over 10-30 ns after CLK rises), all 30
* samples at slow ran to their ends at 1e-3 (signoff sim --samples 30, the drawn blocks
* extracted, 2026-12-25): mean -/+ 3 sigma -3.0916 / +2.1935 mV, against -3.092 / +2.194 mV at
* 1e-4 in the CI run of 3563590, each sample within 4.2 uV of its value there, at about 1/1.4 of
* the CPU time.
.include env.spice
.include pins.spice
.param mis = 0
.option method=gear reltol=1e-3
VDCS dc_pf 0 0
.tran 100n {6*tp} uic
.meas tran tstop param='6*tp'
.meas tran skip_periods param='5'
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
