Rocap core bench: gain of the drawn core from the sensor to the held CDS output, Cf = 4 pF
* The core as signoff gives it (extracted from build/layout/core.gds; with --schematic,
* spice/core.spice), with the schematic feedback block at Cf = 4 pF (CF1 CF0 = 10, CALF = 0),
* the sensor (tb/sensor.spice) and its electrode drivers (spice/drive.spice), the phase
* generator (spice/phases.spice, PHAZ included) and the bias block (spice/bias.spice): every
* connection between the IP's blocks is the IP's own, with no ideal source, switch or amplifier
* between them. The trim array is left out: at code 0 it moves no charge, and its 0.3 pF on
* MASS (3 % of the summing node's capacitance) goes with it. The supply ramps from
* 0 V and every node starts at 0 V (tb/refs.spice, uic); references through 1 kohm, logic pins
* through 10 kohm, the clock through a kit inverter (as tb/env.spice).
* dC = +100 fF for 12 periods (power-up, bias, CMFB and CDS settling), then -100 fF for 6,
* stepping in phase 1 (CLK high, the reset). The CDS memory keeps 1/9 of the last period, so
* 5 periods after the step the held value is within 1e-4 of its settled one. V(HP) - V(HN) is
* averaged over the hold of the last period of each level (PH2S opens at CLK rising, (k+1/2)*tp).
* Figure: err_pct = 100 * ((vpos - vneg) / (4 * 100 fF * Vp / Cf) - 1), with Cf = 4 units at
* this corner's cap_cmim value (as tb/gain.sp) and Vp = VEXH - VEXL; vpos_mv, vneg_mv, cf_pf.
.include ../spice/feedback.spice
.include ../spice/drive.spice
.include ../spice/phases.spice
.include ../spice/bias.spice
.include sensor.spice
.param tp = {1/fclk}
* bench-only breakpoints through each period's switch events (tb/steps.tcl): without them the
* slow corner stopped with "timestep too small" as PH1 rose (105 us)
.include steps.spice
.option method=gear reltol=1e-4 itl4=100
.include refs.spice
* clock: 1 ns edges into a kit inverter, so CLK high (phase 1) is the source low; held high
* through the supply ramp, then running from tclk0 (tb/refs.spice)
.param tclk0 = {ceil(tramp/tp - 1e-6)*tp}
VCLKS clkn 0 pulse(0 {vdd} {tclk0} 1n 1n {tp/2-1n} {tp})
XCLK clk clkn vdd 0 sg13g2_inv_1
* static logic pins: Cf = 4 pF, no calibration
VCF1 cf1s 0 {vdd}
RCF1 cf1s cf1 10k
RCF0 0 cf0 10k
RCALF 0 calf 10k
* the sensor, moved by the node dc_pf (1 V = 1 pF)
VDCS dc_pf 0 pwl(0 0.1 {11.75*tp} 0.1 {11.75*tp+100n} -0.1)
XSENS e1 e2 mass dc_pf 0 sensor c0=5p mis=0
* the IP's blocks around the core, connected as in spice/rocap.spice
xbias vdd 0 ibota ibbufp ibbufn ibph ispare bias
xph vdd 0 clk ibph ph1 ph1b ph1e ph1eb phaz phazb ph2 ph2b ph2s ph2sb ph2e ph2eb stb phases
xdrv vdd 0 e1 e2 ph2 ph2b vexh vexl drive
xfb vdd 0 inp mass aop aon cf1 cf0 calf ph1 ph1b feedback
xcore vdd 0 inp mass aop aon ibota vcmi vcmo hp hn ph1e ph1eb phaz phazb ph2 ph2b ph2s ph2sb
+ core
* Cf unit: 25.77 um square (spice/feedback.spice) at this corner's cap_cmim area value
.param cfu = {cap_carea*25.77*25.77 + 40e-18*4*25.77}
.save v(hp) v(hn)
.tran 100n {18*tp} uic
.meas tran vpos avg par('v(hp)-v(hn)') from={11.55*tp} to={11.95*tp}
.meas tran vneg avg par('v(hp)-v(hn)') from={17.55*tp} to={17.95*tp}
.meas tran vpos_mv param='vpos*1e3'
.meas tran vneg_mv param='vneg*1e3'
.meas tran cf_pf param='4*cfu*1e12'
.meas tran err_pct param='100*((vpos-vneg)/(4*100e-15*(0.9-0.3)/(4*cfu)) - 1)'
.end
