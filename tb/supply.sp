Rocap supply bench: mean VDD current over whole clock periods in normal operation
* The whole IP as transistors at Cf = 4 pF, trim code 0, with dC = +100 fF so that the
* signal path moves every period. The mean is taken over 4 whole periods after 6 periods of
* the power-up from 0 V, from the current of the supply source. That current includes the
* bench's kit inverter that drives CLK (tb/env.spice), a few uA, so the figure errs high.
.include env.spice
.include pins.spice
.param mis = 0
.option method=gear reltol=1e-4
VDCS dc_pf 0 0.1
.tran 100n {10*tp} uic
.meas tran idd avg i(VDDS) from={6*tp} to={10*tp}
.meas tran idd_ua param='-idd*1e6'
.end
