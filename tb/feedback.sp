Rocap feedback block: Cf of each side at each code against its units, and the reset switch's on-resistance
* The feedback block as signoff gives it (extracted from build/layout/feedback.gds; with
* --schematic, spice/feedback.spice), every pin held by an ideal DC source: the summing nodes
* INP and INN at VCMI = 0.65 V, the outputs OUTP and OUTN at VCMO = 0.55 V, the logic pins
* CF1 CF0 CALF and PH1 PH1B static at 0 or VDD.
* Cf of side N is the transcapacitance from OUTP to INN: 1 V of ac on OUTP alone, and the
* current into the + terminal of the source holding INN, Cf_N = Im(I(VINN)) / (2 pi f); side P the same
* from OUTN to INP. Each summing node is held, so its capacitance to anything else (VSS, the
* 10 pF dummy, the switches' gates) does not count, while all that the layout adds between an
* output and its own summing node does: the selected units, the wiring, and the unselected
* units' switches and bottom-plate wiring. At f = 100 kHz (the clock) the switches' R_on of
* about 1 kohm in series with 4 pF moves Im(Y) by (w R C)^2, under 1e-5.
* Reference: one cap_cmim unit of the same size (25.77 um square) beside the block, measured in
* the same runs, so that Cu is the corner's cap_cmim value (area and perimeter, temperature).
* Codes (CF1 CF0 CALF): 00 0 (n = 1), 01 0 (2), 10 0 (4), 11 0 (4, the spare code) and 11 1
* (CALF = 1 forces n = 1 over the code that selects every unit).
* Figures: cfn_CODE_pf, cfp_CODE_pf (Cf of side N and P, CODE 00 01 10 11 calf), cfu_pf (the
* unit); cf_err_pct = max over the gain codes 01, 10, 11 and both sides of 100 * |Cf / (n * Cu) -
* 1| (row cf_match), cf_err_1p_pct the same over the 1 pF codes 00 and CALF = 1 (stretch row
* cf_match_1p); pn_pct = max over the codes of 100 * |Cf_P / Cf_N - 1| (stretch row pn_match);
* xc_ff, the largest capacitance from an output to the other side's summing node (OUTP to INP,
* OUTN to INN) over the codes, which subtracts from the differential Cf.
* The reset closed: PH1 = VDD, PH1B = 0, both sides of each gate at VCMI, 1 V of ac on the
* output; its conductance is Re(Y), ron_n_ohm = 1 / Re(I(VINN)) (side N, OUTP to INN),
* ron_p_ohm the same for side P. In the reset's open state (every code run above) the same
* Re(Y) reads gopen_ns, the largest conductance from an output to its summing node.
.include ../spice/feedback.spice
VDDS vdd 0 {vdd}
VINN inn 0 dc 0.65 ac 0
VINP inp 0 dc 0.65 ac 0
VOUTP outp 0 dc 0.55 ac 0
VOUTN outn 0 dc 0.55 ac 0
VCF1 cf1 0 0
VCF0 cf0 0 0
VCALF calf 0 0
VPH1 ph1 0 0
VPH1B ph1b 0 {vdd}
XFB vdd 0 inp inn outp outn cf1 cf0 calf ph1 ph1b feedback
* the reference unit, on its own source
VREF ref 0 dc 0 ac 1
XREF ref 0 cap_cmim w=25.77u l=25.77u
* VDD as a node voltage for the control section
VPVDD pvdd 0 {vdd}
.control
* Each analysis makes a plot of its own, and a vector made in one plot is not seen from the
* next: the figures are kept in the plot made here (keep), and each analysis's results are
* read into it by the analysis plot's name.
setplot new
set keep = $curplot
let vddv = 0
let twopif = 2*pi*100e3
compose c1 values 0 0 1 1 1
compose c0 values 0 1 0 1 1
compose ca values 0 0 0 0 1
compose nn values 1 2 4 4 1
let cfn = vector(5)*0
let cfp = vector(5)*0
let xcn = vector(5)*0
let xcp = vector(5)*0
let gn = vector(5)*0
let gp = vector(5)*0
* --- the operating point: VDD, and the unit as the reference (VREF's 1 V of ac) ---
op
set p = $curplot
setplot $keep
let vddv = {$p}.v(pvdd)
ac lin 1 100k 100k
set p = $curplot
setplot $keep
let cu = imag({$p}.i(vref))/twopif
* the source drives the unit: its current, into its + terminal, is -j w Cu
let cu = -cu
let k = 0
while k lt 5
  let b1 = c1[k]*vddv
  let b0 = c0[k]*vddv
  let ba = ca[k]*vddv
  alter vcf1 dc = b1
  alter vcf0 dc = b0
  alter vcalf dc = ba
  * side N: ac on OUTP; the current into INN's source, through its + terminal, is +j w Cf
  alter voutp acmag = 1
  alter voutn acmag = 0
  ac lin 1 100k 100k
  set p = $curplot
  setplot $keep
  let yn = {$p}.i(vinn)
  let yx = {$p}.i(vinp)
  let cfn[k] = imag(yn)/twopif
  let xcn[k] = imag(yx)/twopif
  let gn[k] = real(yn)
  * side P: ac on OUTN
  alter voutp acmag = 0
  alter voutn acmag = 1
  ac lin 1 100k 100k
  set p = $curplot
  setplot $keep
  let yp = {$p}.i(vinp)
  let yx = {$p}.i(vinn)
  let cfp[k] = imag(yp)/twopif
  let xcp[k] = imag(yx)/twopif
  let gp[k] = real(yp)
  let k = k + 1
end
* --- the reset closed: PH1 = VDD, both sides of each gate at VCMI, code 10 ---
alter vcf1 dc = vddv
alter vcf0 dc = 0
alter vcalf dc = 0
alter vph1 dc = vddv
alter vph1b dc = 0
alter voutp dc = 0.65
alter voutn dc = 0.65
alter voutp acmag = 1
alter voutn acmag = 0
ac lin 1 100k 100k
set p = $curplot
setplot $keep
let grn = real({$p}.i(vinn))
alter voutp acmag = 0
alter voutn acmag = 1
ac lin 1 100k 100k
set p = $curplot
setplot $keep
let grp = real({$p}.i(vinp))
* --- figures ---
let cfu_pf = cu*1e12
let cref = nn*cu
let errn_pct = 100*(cfn/cref - 1)
let errp_pct = 100*(cfp/cref - 1)
let pndiff_pct = 100*(cfp/cfn - 1)
let cfn_00_pf = cfn[0]*1e12
let cfp_00_pf = cfp[0]*1e12
let cfn_01_pf = cfn[1]*1e12
let cfp_01_pf = cfp[1]*1e12
let cfn_10_pf = cfn[2]*1e12
let cfp_10_pf = cfp[2]*1e12
let cfn_11_pf = cfn[3]*1e12
let cfp_11_pf = cfp[3]*1e12
let cfn_calf_pf = cfn[4]*1e12
let cfp_calf_pf = cfp[4]*1e12
print cfu_pf
print cfn_00_pf cfp_00_pf cfn_01_pf cfp_01_pf cfn_10_pf cfp_10_pf
print cfn_11_pf cfp_11_pf cfn_calf_pf cfp_calf_pf
* by code 00 01 10 11 CALF
print errn_pct errp_pct pndiff_pct
* (vecmax, not max: the kit's models define a function max of two arguments; and gt, ge, le,
* not > and <, which the control language reads as redirections)
* the gain codes 01, 10, 11 (indices 1-3) and the 1 pF codes 00 and CALF (0 and 4)
let ea = abs(errn_pct)
let eb = abs(errp_pct)
let ma = vecmax(ea[1,3])
let mb = vecmax(eb[1,3])
let cf_err_pct = ma*(ma ge mb) + mb*(mb gt ma)
let ma = ea[0]*(ea[0] ge ea[4]) + ea[4]*(ea[4] gt ea[0])
let mb = eb[0]*(eb[0] ge eb[4]) + eb[4]*(eb[4] gt eb[0])
let cf_err_1p_pct = ma*(ma ge mb) + mb*(mb gt ma)
let pn_pct = vecmax(abs(pndiff_pct))
let ma = vecmax(abs(xcn))
let mb = vecmax(abs(xcp))
let xc_ff = 1e15*(ma*(ma ge mb) + mb*(mb gt ma))
let ma = vecmax(abs(gn))
let mb = vecmax(abs(gp))
let gopen_ns = 1e9*(ma*(ma ge mb) + mb*(mb gt ma))
let ron_n_ohm = 1/grn
let ron_p_ohm = 1/grp
* a capacitance or a conductance that is not positive is a failed measurement: no figure then
let bad = 0
let bad = bad + (vecmin(cfn) le 0) + (vecmin(cfp) le 0) + (cu le 0) + (grn le 0) + (grp le 0)
if bad gt 0
  echo "feedback.sp: a Cf, the unit or a reset conductance read not positive"
  quit 1
end
print ron_n_ohm ron_p_ohm gopen_ns xc_ff
print cf_err_pct cf_err_1p_pct pn_pct
.endc
.end
