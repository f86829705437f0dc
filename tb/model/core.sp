Rocap model parameters: the charge amplifier and CDS path of the drawn core, Cf = 4 pF
* The core (extracted from its layout as signoff gives it) with the blocks it needs to run, each
* as the IP connects it (spice/rocap.spice): bias, phase generator, electrode drivers, feedback
* at Cf = 4 pF (CF1 CF0 = 10, CALF = 0) and the trim array at code 0; the sensor with its pads
* (tb/sensor.spice) and the two output buffers; HP and HN, the held outputs, are read. Supply,
* references, clock and logic pins as in tb/env.spice; every node starts at 0 V (uic).
* dC = +100 fF for 12 periods (power-up, bias, CMFB and CDS settling), then -100 fF for 6,
* stepping in phase 1 (CLK high, the second half of each period here).
* Figures, each a mean over a window of the last period of a level (k = 11 and 17):
*   the OTA outputs AOP - AON over the end of phase 2, (k+0.35..0.48)*tp, after PH2S has joined
*     the hold capacitors and the amplifier has settled again: vopos, voneg;
*   the held outputs HP - HN over the hold (phase 1), (k+0.55..0.95)*tp: vhpos, vhneg; and the
*     held output one period after the step, h1 (period 12), for the CDS memory.
.include ../sensor.spice
.param tp = {1/fclk}
.include ../steps.spice
* reltol 1e-3 as in the whole-IP benches (tb/gain.sp)
.option method=gear reltol=1e-3 itl4=100
.include ../refs.spice
* clock held high (phase 1) through the supply ramp, running from tclk0 (tb/refs.spice)
.param tclk0 = {ceil(tramp/tp - 1e-6)*tp}
VCLKS clkn 0 pulse(0 {vdd} {tclk0} 1n 1n {tp/2-1n} {tp})
XCLK clk clkn vdd 0 sg13g2_inv_1
VCF1 cf1s 0 {vdd}
RCF1 cf1s cf1 10k
RCF0 0 cf0 10k
RCALF 0 calf 10k
RT5 0 t5 10k
RT4 0 t4 10k
RT3 0 t3 10k
RT2 0 t2 10k
RT1 0 t1 10k
RT0 0 t0 10k
VDCS dc_pf 0 pwl(0 0.1 {11.75*tp} 0.1 {11.75*tp+100n} -0.1)
XSENS e1 e2 mass dc_pf 0 sensor c0=5p mis=0
xbias vdd 0 ibota ibbufp ibbufn ibph ispare bias
xph vdd 0 clk ibph ph1 ph1b ph1e ph1eb phaz phazb ph2 ph2b ph2s ph2sb ph2e ph2eb stb phases
xdrv vdd 0 e1 e2 ph2 ph2b vexh vexl drive
xtrim vdd 0 mass t5 t4 t3 t2 t1 t0 ph2 ph2b vexh vexl trim
xfb vdd 0 inp mass aop aon cf1 cf0 calf ph1 ph1b feedback
xcore vdd 0 inp mass aop aon ibota vcmi vcmo hp hn ph1e ph1eb phaz phazb ph2 ph2b ph2s ph2sb
+ core
* the output buffers on the held nodes, as in the IP (their gates load HP and HN), unloaded;
* the spare bias output ends in a diode, as a block's mirror would load it: 4u/4u, the OTA's
* own bias diode (spice/ota.spice MB1), which holds the output in saturation
xbufp vdd 0 hp bop bop ibbufp buf
xbufn vdd 0 hn bon bon ibbufn buf
XDS ispare ispare 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.save v(hp) v(hn) v(aop) v(aon)
.tran 100n {18*tp} uic
.meas tran vopos avg par('v(aop)-v(aon)') from={11.35*tp} to={11.48*tp}
.meas tran voneg avg par('v(aop)-v(aon)') from={17.35*tp} to={17.48*tp}
.meas tran vhpos avg par('v(hp)-v(hn)') from={11.55*tp} to={11.95*tp}
.meas tran vhneg avg par('v(hp)-v(hn)') from={17.55*tp} to={17.95*tp}
.meas tran h1 avg par('v(hp)-v(hn)') from={12.55*tp} to={12.95*tp}
.end
