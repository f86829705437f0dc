logic_tb: the calibration logic through d_cosim, calibrating C1 - C2 = {mis} against 10 fF steps
* Needs `make logic-so` (mk/logic.mk): build/rocap_cal_ng.so.
* Run: tclsh scripts/ngrun.tcl typ tb/blocks/logic_tb.sp [mis=-170e-15] (a .param given to
* ngrun.tcl follows the deck and wins over the deck's default)
*
* PH1 (100 kHz, {fclk}) comes from a kit inverter fed by a pulse with 1 ns edges; its rising edges
* fall at 5 us + n/fclk. RST_N is released at 12 us through a kit inverter.
* The comparator is a bench model of the path: the residual imbalance C1 - C2 - s*10 fF*m, with
* s = +1 when T5 is high (the trim cancels C1 > C2) and m the magnitude T4..T0, gives CMPO = 1 when
* it is positive (OUTP > OUTN); a kit buffer gives CMPO its edges.
* Prints the final code, the time of DONE and `periods` (PH1 periods from the release of reset to
* DONE, counting the edge that sets DONE). Any measure that finds no point, a residual
* C1 - C2 - trim larger than one step, or an output off its rail prints an Error line, which fails
* the run. The search keeps a trial bit while the residual keeps its sign, so it ends with a
* residual of that sign within one step (a residual of exactly 0 reads as CMPO = 0).
.include $ROOT/tb/logic.spice
.param mis=230e-15
.param tstop={12e-6+20/fclk}

Vsup SUP 0 {vdd}
Rsup SUP VDD 1

* PH1: the inverter turns the pulse over; PH1 rises when CKN falls.
Vck CKN 0 PULSE({vdd} 0 {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
XICK PH1 CKN VDD 0 sg13g2_inv_1
CPH1 PH1 0 20f

* RST_N: low from the start, released at 12 us.
Vrst RSTB 0 PWL(0 {vdd} 12u {vdd} 12.001u 0)
XIRST RST_N RSTB VDD 0 sg13g2_inv_1

* Comparator model (bench side): the residual in fF against the trim's code.
BCMP CMPI 0 V = ({mis*1e15} - (v(T5) > {vdd/2} ? 1 : -1) * 10 * (
+   (v(T4) > {vdd/2} ? 16 : 0) + (v(T3) > {vdd/2} ? 8 : 0) + (v(T2) > {vdd/2} ? 4 : 0)
+ + (v(T1) > {vdd/2} ? 2 : 0) + (v(T0) > {vdd/2} ? 1 : 0))) > 0 ? {vdd} : 0
XBCMP CMPO CMPI VDD 0 sg13g2_buf_1

* the deck's parameters as node voltages, for the control section
VPVDD PVDD 0 {vdd}
VPFCLK PFCLK 0 {fclk}
VPMIS PMIS 0 {mis*1e15}

XDUT VDD 0 PH1 CMPO RST_N T5 T4 T3 T2 T1 T0 CALF DONE rocap_logic

* Loads: a trim driver's or Cf switch's input on each pin.
CT5 T5 0 20f
CT4 T4 0 20f
CT3 T3 0 20f
CT2 T2 0 20f
CT1 T1 0 20f
CT0 T0 0 20f
CCALF CALF 0 50f
CDONE DONE 0 20f

.tran 10n {tstop} 0 20n

.control
set num_threads=1
save v(PH1) v(RST_N) v(CMPO) v(T5) v(T4) v(T3) v(T2) v(T1) v(T0) v(CALF) v(DONE) v(PVDD) v(PFCLK) v(PMIS)
run
let vdd = v(PVDD)[0]
let fclk = v(PFCLK)[0]
let mis_ff = v(PMIS)[0]
let half = vdd/2
let tend = time[length(time)-1] - 1u
let bad = 0
* sentinels: a measure that finds no point leaves them negative
let t_rel = -1
let t_calf_up = -1
let t_calf_down = -1
let t_done = -1
meas tran t_rel when v(RST_N)=half rise=1
meas tran t_calf_up when v(CALF)=half rise=1
meas tran t_calf_down when v(CALF)=half fall=1
meas tran t_done when v(DONE)=half rise=1
if t_rel lt 0 or t_calf_up lt 0 or t_calf_down lt 0 or t_done lt 0
  echo Error: logic_tb: CALF or DONE never moved (is build/rocap_cal_ng.so loaded?)
  let bad = 1
  let t_done = tend
end
let v5 = -1
let v4 = -1
let v3 = -1
let v2 = -1
let v1 = -1
let v0 = -1
let vcalf = -1
let vdone = -1
meas tran v5 find v(T5) at=tend
meas tran v4 find v(T4) at=tend
meas tran v3 find v(T3) at=tend
meas tran v2 find v(T2) at=tend
meas tran v1 find v(T1) at=tend
meas tran v0 find v(T0) at=tend
meas tran vcalf find v(CALF) at=tend
meas tran vdone find v(DONE) at=tend
* every output at a rail: within 5 % of VSS or VDD
let vout = vector(8)
let vout[0] = v5
let vout[1] = v4
let vout[2] = v3
let vout[3] = v2
let vout[4] = v1
let vout[5] = v0
let vout[6] = vcalf
let vout[7] = vdone
let off_rail = length(vout)*mean((vout gt 0.05*vdd) and (vout lt 0.95*vdd))
let sign = v5 gt half
let magnitude = 16*(v4 gt half) + 8*(v3 gt half) + 4*(v2 gt half) + 2*(v1 gt half) + (v0 gt half)
let code = 32*sign + magnitude
let trim_ff = 10*magnitude*(2*sign - 1)
let residual_ff = mis_ff - trim_ff
let done_us = t_done*1e6
let periods = ceil((t_done - t_rel)*fclk)
let calf_us = (t_calf_down - t_calf_up)*1e6
print sign magnitude code trim_ff residual_ff done_us periods calf_us off_rail
if abs(residual_ff) gt 10
  echo Error: logic_tb: residual after the search larger than one 10 fF step
  let bad = 1
end
if vecmin(vout) lt 0
  echo Error: logic_tb: an output was not measured
  let bad = 1
end
if off_rail gt 0 or vdone lt half or vcalf gt half
  echo Error: logic_tb: outputs not at their final rails
  let bad = 1
end
if periods gt 32
  echo Error: logic_tb: calibration longer than 32 periods
  let bad = 1
end
print bad
* ngspice exits non-zero on a failed check, so that the run fails whoever reads it
if bad gt 0
  quit 1
end
.endc
.end
