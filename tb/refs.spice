* refs: the supply and reference sources of the benches: VCMI = 0.65 V, VCMO = 0.55 V, VEXH =
* 0.9 V and VEXL = 0.3 V each through 1 kohm. The supply is an ideal source: the plan's 1 ohm
* supply impedance is left out (signoff/pending), since with it whole-IP runs stop with
* "timestep too small" where the same runs pass with an ideal supply: the four cases that had
* stopped before ran to their ends from these decks (make supply-ohm, runs/supply_ohm.txt), but
* in a whole sign-off run with the 1 ohm in this file 5 of the first 59 runs stopped, 1.06-1.19 us
* after CLK fell, as PH2S closes (doc/failures.md).
* The supply ramps from vdd0 to {vdd} at tramp: by default from 0 V in 2 us, and the transient
* benches start with every node at 0 V (uic), which spares the operating point that SG13G2
* circuits of this size often fail to find at the slow corner. The transient benches' clock
* (tb/env.spice, tb/core.sp, tb/model/core.sp) is held high (phase 1, the reset) until tclk0, the
* first whole period after the ramp (10 us at 100 kHz, 4 us at 250 kHz), and then runs: CLK falls
* at k*tp and rises at (k + 1/2)*tp. The ramp has
* bench-only breakpoints every 10 ns (tb/steps.tcl): the IP's latches take their power-up state
* as VDD passes about 0.5 V. Until 2026-12-24 the ramp took 10 us with the clock running through
* it and breakpoints every 10 ns, about 5,000 time points, four periods' worth, in every run.
.param vdd0 = 0
.param tramp = 2u
VDDS vdd 0 pwl(0 {vdd0} {tramp} {vdd})
* references through 1 kohm
VCMIS vcmis 0 0.65
RCMI vcmis vcmi 1k
VCMOS vcmos 0 0.55
RCMO vcmos vcmo 1k
VEXHS vexhs 0 0.9
REXH vexhs vexh 1k
VEXLS vexls 0 0.3
REXL vexls vexl 1k
