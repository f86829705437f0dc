Rocap model parameters: feedback capacitance of the feedback block
* The feedback block (spice/feedback.spice) in phase 2 (PH1 = 0: its reset switches open), both
* outputs and both summing nodes held at VCMI (0.65 V) by sources. At 10 kHz, far below any
* switch's R*C corner, the current that a 1 V AC source on OUTP drives into the INN source is
* j*w*Cf, so Cf = |I(VINN)|/(2*pi*f). A second run with the AC source on INN gives the summing
* node's whole capacitance in this block (Cf and its parasitics on INN). Codes: CF1 CF0 = 10
* (4 pF), 01 (2 pF), and CALF = 1 (1 pF, the calibration's).
* Figures (farads): cf4, cf2, cf1, and cinn4, INN's whole capacitance in this block at
* CF1 CF0 = 10 (Cf and its parasitics on INN).
XFB vdd 0 inp inn outp outn cf1 cf0 calf ph1 ph1b feedback
VDD vdd 0 {vdd}
VINP inp 0 0.65
VINN inn 0 0.65
VOUTP outp 0 0.65 ac 1
VOUTN outn 0 0.65
VCF1 cf1 0 {vdd}
VCF0 cf0 0 0
VCALF calf 0 0
VPH1 ph1 0 0
VPH1B ph1b 0 {vdd}
.control
* the control section reads the supply from its source: {vdd} is not seen here
let vh = @vdd[dc]
* code 10: Cf = 4 pF
ac lin 1 10k 10k
let cf4 = mag(i(vinn))/(2*pi*10e3)
print cf4
alter @voutp[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 10k 10k
let cinn4 = mag(i(vinn))/(2*pi*10e3)
print cinn4
alter @vinn[acmag] = 0
alter @voutp[acmag] = 1
* code 01: Cf = 2 pF
alter @vcf1[dc] = 0
alter @vcf0[dc] = $&vh
ac lin 1 10k 10k
let cf2 = mag(i(vinn))/(2*pi*10e3)
print cf2
* CALF = 1: Cf = 1 pF whatever the code
alter @vcalf[dc] = $&vh
ac lin 1 10k 10k
let cf1 = mag(i(vinn))/(2*pi*10e3)
print cf1
.endc
