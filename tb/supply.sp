Rocap supply and output bench: mean VDD current in normal operation, and the output at the pins
* The whole IP as transistors at Cf = 4 pF, trim code 0, with dC = +100 fF from the start, so
* that the signal path moves every period. The supply ramps from 0 V with the clock held, and the
* clock runs from the first whole period (tb/refs.spice). The run ends after 11 periods.
* Supply (row supply): the mean current of the supply source over the 4 whole periods from 5 to
* 9. That current includes the bench's kit inverter that drives CLK (tb/env.spice), a few uA,
* so the figure errs high.
* Output (row pins): the specification's Vout is V(OUTP) - V(OUTN) at the pins, after the output
* filter (spice/lpf.spice) and the top's wiring from it; every other whole-IP bench reads the
* filter's input, BOP - BON. Here both are averaged over the same 2 whole periods, 9 to 11, and
* compared: pins_err_pct = 100 * (mean(OUTP - OUTN) / mean(BOP - BON) - 1). The filter has no DC
* path but its own (its DC gain is 1: the model bench's lpf block bench prints gdc), so once its
* output has settled the two means are equal; a first-order lag of time constant tau moves the
* output's mean by tau/T of its own change over the window T. The filter's time constant is 9 us
* at slow (the largest: 1.2 Mohm, 7.3 pF with the 2 pF pad). At slow, reltol 1e-4 (2026-12-24,
* this bench run 14 periods), the ratio of the two means was -0.055 % over period 7, +0.000 %
* over period 8 and within +-0.01 % over each period after it. Since the auto-zero moved to the
* end of phase 1 the pins come later: the same at slow, reltol 1e-3, the drawn blocks extracted
* (2026-12-25), read -0.29, -0.088, -0.025, -0.0068 and -0.0015 % over periods 7, 8, 9, 10 and
* 11, while BOP - BON moved by under 0.01 % from period 6 on, and the CI run of 61ef6b9 read
* -0.183 % over periods 7 to 9 (-0.056 % before): the window is periods 9 to 11 since, where
* the filter's lag is about -0.016 %. The row holds the ratio within +-0.2 %, the architecture's
* gain budget for the buffers and filter together; a swapped or open filter output reads about
* -200 % or -100 %.
* Also printed: vout_mv and vbuf_mv, the two means, and vout_err_pct, the output at the pins
* against 2*dC*Vp/Cf (Cf at this corner's cap_cmim value, as tb/gain.sp), offset included.
.include env.spice
.include pins.spice
.param mis = 0
* reltol 1e-3, ngspice's default: the current is wanted to 1 uA of 550 and the pins' ratio to
* 0.2 % (at slow, reltol 1e-4, the ratio over periods 7 to 9 was -0.03 %; doc/benches.md).
.option method=gear reltol=1e-3
* Cf unit: 25.77 um square (spice/feedback.spice) at this corner's cap_cmim area value
.param cfu = {cap_carea*25.77*25.77 + 40e-18*4*25.77}
VDCS dc_pf 0 0.1
.save v(outp) v(outn) v(xdut.bop) v(xdut.bon) i(VDDS)
.tran 100n {11*tp} uic
.meas tran idd avg i(VDDS) from={5*tp} to={9*tp}
.meas tran idd_ua param='-idd*1e6'
* each node's mean alone (the .save above keeps no vector for an expression)
.meas tran voutp avg v(outp) from={9*tp} to={11*tp}
.meas tran voutn avg v(outn) from={9*tp} to={11*tp}
.meas tran vbufp avg v(xdut.bop) from={9*tp} to={11*tp}
.meas tran vbufn avg v(xdut.bon) from={9*tp} to={11*tp}
.meas tran vout param='voutp - voutn'
.meas tran vbuf param='vbufp - vbufn'
.meas tran vout_mv param='vout*1e3'
.meas tran vbuf_mv param='vbuf*1e3'
.meas tran pins_err_pct param='100*(vout/vbuf - 1)'
.meas tran vout_err_pct param='100*(vout/(2*100e-15*0.6/(4*cfu)) - 1)'
.end
