* powerup: the calibration benches' power-up and the calibration logic around the IP.
*
* VDD ramps from 0 V to {vdd} in tramp (tb/refs.spice; every node starts at 0 V), CLK runs from
* tclk0, the first whole period after the ramp, and RST_N is held low for trst = tclk0 + nrst
* clock periods: the IP's reset
* requirement is RST_N low for at least 8 clock periods after VDD is valid with CLK running, for
* the bias, the SC CMFB (which gains charge once a period) and the CDS memory to settle before the
* first decision. The benches hold it exactly that long. RST_N is then released through a kit
* inverter at a point of phase 2.
* The logic (tb/logic.spice: d_cosim + kit output buffers) drives T5..T0 and CALF. CF1 and CF0
* come from the parameters cf1 and cf0 (default 1 0: Cf = 4 pF once calibration ends), each
* through 10 kohm; ncf is the Cf they select, in pF (spice/feedback.spice's code table). They
* move to cf1b and cf0b at tcf (100 ns edges), which the deck that includes this file defines
* (tcf past the end of the run for a Cf that never moves).
.include logic.spice
.param nrst = 8
.param trst = {tclk0 + nrst*tp}
.param cf1 = 1
.param cf0 = 0
.param ncf = {cf1 > 0.5 ? 4 : (cf0 > 0.5 ? 2 : 1)}
VCF1 cf1s 0 pwl(0 {cf1*vdd} {tcf} {cf1*vdd} {tcf+100n} {cf1b*vdd})
RCF1 cf1s cf1 10k
VCF0 cf0s 0 pwl(0 {cf0*vdd} {tcf} {cf0*vdd} {tcf+100n} {cf0b*vdd})
RCF0 cf0s cf0 10k
VRSTB rstb 0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)
XIRST rstn rstb vdd 0 sg13g2_inv_1
XLOGIC vdd 0 ph1 cmpo rstn t5 t4 t3 t2 t1 t0 calf done rocap_logic
