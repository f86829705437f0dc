* env: the bench around the Rocap IP, shared by the transient benches.
*
* What a deck that includes it must define: the parameter mis (C1 - C2 at rest, F), the
* node dc_pf (dC in pF as volts, a PWL source in the deck), and the levels of the pins CF1 CF0
* CALF T5..T0 (static sources here, or the calibration logic in tb/logic.spice).
* Every source reaches the IP through a real impedance: supply and references as tb/refs.spice
* gives them, the clock through a kit inverter (the source has 1 ns edges), static logic
* pins through 10 kohm. Outputs load 2 pF each (an ADC driver's input). Sensor: C0 = 5 pF,
* 1 pF pads on MASS, E1 and E2 (tb/sensor.spice); a deck or a row sets the sensor envelope's
* parasitics through rlead (proof-mass lead resistance), cmass (more on the proof mass) and celec
* (more on each electrode), all 0 by default: the ideal sensor.
.include ../spice/rocap.spice
.include sensor.spice
.param tp = {1/fclk}
* bench-only breakpoints through each period's latch and switch events (tb/steps.tcl)
.include steps.spice
* itl4: up to 100 Newton iterations a time point (default 10) at the clock edges.
.option itl4=100
.include refs.spice
* clock: 1 ns edges into a kit inverter, so CLK high (phase 1) is the source low; held high
* until tclk0 (tb/refs.spice), then falling at k*tp and rising at (k + 1/2)*tp
.param tclk0 = {ceil(tramp/tp - 1e-6)*tp}
VCLKS clkn 0 pulse(0 {vdd} {tclk0} 1n 1n {tp/2-1n} {tp})
XCLK clk clkn vdd 0 sg13g2_inv_1
* the sensor, moved by the node dc_pf
.param rlead = 0
.param cmass = 0
.param celec = 0
XSENS e1 e2 mass dc_pf 0 sensor c0=5p mis={mis} rl={rlead} cm={cmass} ce={celec}
* output loads
COUTP outp 0 2p
COUTN outn 0 2p
XDUT vdd 0 clk vcmi vcmo vexh vexl mass e1 e2 outp outn cf1 cf0 t5 t4 t3 t2 t1 t0 calf cmpo
+ ph1 rocap
