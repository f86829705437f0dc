Rocap model parameters: the trim array's step and its load on the summing node
* The trim array (spice/trim.spice), MASS held at VCMI (0.65 V) by a source, VEXH = 0.9 V and
* VEXL = 0.3 V, its phase pins driven as the phase generator does (1 ns edges): PH2 rises at
* 1 us and falls at 3 us. The charge that enters the MASS source while PH2 rises is that of the
* enabled units stepping by Vp = VEXH - VEXL. One run per magnitude bit with the sign bit at 1,
* then all five bits at each sign. A unit that cancels C1 > C2 (T5 = 1) steps like E2, up by
* Vp in phase 2, and pushes charge into MASS, which the source takes as a positive current.
* Figures: q0 .. q4 (coulombs: each bit alone, T5 = 1; its weight as C1 - C2 is q/Vp), qpos and
* qneg (code 31 at T5 = 1 and T5 = 0), and cmass, the array's capacitance on MASS at code 0 (AC,
* 10 kHz, in phase 1: the PWL phase sources start low).
XT vdd 0 mass t5 t4 t3 t2 t1 t0 ph2 ph2b vexh vexl trim
VDD vdd 0 {vdd}
VMASS mass 0 0.65
VEXH vexh 0 0.9
VEXL vexl 0 0.3
VPH2 ph2 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
VPH2B ph2b 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd})
VT5 t5 0 {vdd}
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
* method=trap: the charge is read as the integral of the MASS source's current across the PH2
* edge, and under method=gear that integral fell short of the charge moved, by 0.4 % on bit 0 and
* 2.2-2.7 % on bits 2-4 (the 16-unit bit read 156.6 fF for 16 x 10.006 fF; signoff sim at typ,
* schematic, 2026-12-25: doc/failures.md), where trap reads 102.04 fC for 102.06 fC moved.
.option method=trap reltol=1e-4
.control
* the control section reads the supply from its source: {vdd} is not seen here
let vh = @vdd[dc]
* the charge from 0.9 us (before PH2 rises) to 2.5 us (settled in phase 2), one bit at a time
alter @vt0[dc] = $&vh
tran 1n 4u
meas tran q0 integ i(vmass) from=0.9u to=2.5u
alter @vt0[dc] = 0
alter @vt1[dc] = $&vh
tran 1n 4u
meas tran q1 integ i(vmass) from=0.9u to=2.5u
alter @vt1[dc] = 0
alter @vt2[dc] = $&vh
tran 1n 4u
meas tran q2 integ i(vmass) from=0.9u to=2.5u
alter @vt2[dc] = 0
alter @vt3[dc] = $&vh
tran 1n 4u
meas tran q3 integ i(vmass) from=0.9u to=2.5u
alter @vt3[dc] = 0
alter @vt4[dc] = $&vh
tran 1n 4u
meas tran q4 integ i(vmass) from=0.9u to=2.5u
* code 31 at each sign
alter @vt3[dc] = $&vh
alter @vt2[dc] = $&vh
alter @vt1[dc] = $&vh
alter @vt0[dc] = $&vh
tran 1n 4u
meas tran qpos integ i(vmass) from=0.9u to=2.5u
alter @vt5[dc] = 0
tran 1n 4u
meas tran qneg integ i(vmass) from=0.9u to=2.5u
* code 0, the array's capacitance on MASS at the operating point (the phase sources at t = 0:
* phase 1), 10 kHz
alter @vt4[dc] = 0
alter @vt3[dc] = 0
alter @vt2[dc] = 0
alter @vt1[dc] = 0
alter @vt0[dc] = 0
alter @vmass[acmag] = 1
ac lin 1 10k 10k
let cmass = mag(i(vmass))/(2*pi*10e3)
print cmass
.endc
