Rocap trim bench: every code's capacitance onto the summing node, from the trim array alone
* The trim array as signoff gives it (extracted from build/layout/trim.gds; with --schematic,
* spice/trim.spice), alone: MASS held by a 0 V source at the summing node's level (VCMI,
* 0.65 V), VEXH = 0.9 V and VEXL = 0.3 V (as tb/refs.spice), the phase pins static in phase 2
* (PH2 = VDD, PH2B = 0) and the trim pins at VDD or 0. With T5 = 1 an enabled unit's bottom plate
* sits on VEXH and a disabled one on VEXL, so a 1 V ac source on VEXH (100 kHz, where each
* bit's driver resistance times its units is about 1e-4 of 1 / (2 pi f)) drives exactly the
* enabled units: C(code) = Im(I(VMASS)) / (2 pi f), the capacitance that moves charge into MASS
* when the bottom plates step, the wiring between Dk (or VEXH) and MASS included, and MASS's
* own load to VSS left out (MASS carries no ac).
* Codes 0..31 with T5 = 1. Figures (fF, or in LSB):
*   lsb_fF    C(31) / 31
*   dnl_lsb   the worst |C(k) - C(k-1) - LSB| / LSB over k = 1..31 (row trim_dnl)
*   inl_lsb   the worst |C(k) - k LSB| / LSB over k = 0..31
*   range_fF  C(31), the array's reach (stretch row trim_range, min 310 fF)
*   c0_fF     C(0): what a disabled array still moves
*   b0_fF .. b4_fF  C(2^k), each bit alone
* The sign (T5 = 0, code 31, still PH2 = VDD, PH2B = 0): the enabled units follow PH2B and sit
* on VEXL, like the disabled ones.
*   neg_vexl_fF  C(31) with the ac source on VEXL instead: every unit, so about range_fF
*   neg_vexh_fF  C(31) with the ac source on VEXH: no unit, so about 0 (with T5 = 1 it is C(31))
*   neg_ph1_fF   the same in phase 1 (PH2 = 0, PH2B = VDD), where the enabled units sit on VEXH:
*                about range_fF
* Each code's value comes from the ac analysis just run: an analysis that fails prints an
* ngspice error, which voids the run, and a C(k) for k >= 1 that is not positive prints no
* figure.
XT vdd 0 mass t5 t4 t3 t2 t1 t0 ph2 ph2b vexh vexl trim
VDD vdd 0 {vdd}
VMASS mass 0 dc 0.65
VEXH vexh 0 dc 0.9 ac 1
VEXL vexl 0 dc 0.3 ac 0
VPH2 ph2 0 {vdd}
VPH2B ph2b 0 0
VT5 t5 0 {vdd}
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
.control
* the control section reads the supply from its source: {vdd} is not seen here
let vh = @vdd[dc]
let f = 100e3
let c = vector(32)
let cnh = 0
let cnl = 0
let cnp = 0
let code = 0
while code < 32
  let r = code
  let v4 = vh * floor(r / 16)
  let r = r - 16 * floor(r / 16)
  let v3 = vh * floor(r / 8)
  let r = r - 8 * floor(r / 8)
  let v2 = vh * floor(r / 4)
  let r = r - 4 * floor(r / 4)
  let v1 = vh * floor(r / 2)
  let v0 = vh * (r - 2 * floor(r / 2))
  alter @vt4[dc] = $&v4
  alter @vt3[dc] = $&v3
  alter @vt2[dc] = $&v2
  alter @vt1[dc] = $&v1
  alter @vt0[dc] = $&v0
  ac lin 1 $&f $&f
  let c[code] = imag(i(vmass)) / (2 * pi * f)
  let code = code + 1
end
* the sign: T5 = 0 at code 31 (every Tk still at VDD)
alter @vt5[dc] = 0
ac lin 1 $&f $&f
let cnh = imag(i(vmass)) / (2 * pi * f)
alter @vexh[acmag] = 0
alter @vexl[acmag] = 1
ac lin 1 $&f $&f
let cnl = imag(i(vmass)) / (2 * pi * f)
* the sign in phase 1: PH2 = 0, PH2B = VDD, the ac source back on VEXH
alter @vph2[dc] = 0
alter @vph2b[dc] = $&vh
alter @vexl[acmag] = 0
alter @vexh[acmag] = 1
ac lin 1 $&f $&f
let cnp = imag(i(vmass)) / (2 * pi * f)
* the figures
let lsb = c[31] / 31
let dnl = 0
let inl = abs(c[0]) / lsb
let bad = 0
let k = 1
while k < 32
  let km = k - 1
  let d = abs(c[k] - c[km] - lsb) / lsb
  let e = abs(c[k] - k * lsb) / lsb
  if d > dnl
    let dnl = d
  end
  if e > inl
    let inl = e
  end
  if c[k] <= 0
    let bad = bad + 1
  end
  let k = k + 1
end
let cf = c * 1e15
print cf
if bad > 0
  echo "trim: $&bad codes of 1..31 read no positive capacitance: no figures"
else
  let lsb_fF = lsb * 1e15
  let range_fF = c[31] * 1e15
  let c0_fF = c[0] * 1e15
  let b0_fF = c[1] * 1e15
  let b1_fF = c[2] * 1e15
  let b2_fF = c[4] * 1e15
  let b3_fF = c[8] * 1e15
  let b4_fF = c[16] * 1e15
  let neg_vexh_fF = cnh * 1e15
  let neg_vexl_fF = cnl * 1e15
  let neg_ph1_fF = cnp * 1e15
  echo "lsb_fF = $&lsb_fF"
  echo "dnl_lsb = $&dnl"
  echo "inl_lsb = $&inl"
  echo "range_fF = $&range_fF"
  echo "c0_fF = $&c0_fF"
  echo "b0_fF = $&b0_fF"
  echo "b1_fF = $&b1_fF"
  echo "b2_fF = $&b2_fF"
  echo "b3_fF = $&b3_fF"
  echo "b4_fF = $&b4_fF"
  echo "neg_vexh_fF = $&neg_vexh_fF"
  echo "neg_vexl_fF = $&neg_vexl_fF"
  echo "neg_ph1_fF = $&neg_ph1_fF"
end
.endc
.end
