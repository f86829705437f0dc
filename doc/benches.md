# Benches

Plain ngspice decks in tb/, each printing its figures as `name = number`; the transient ones
write a wrdata file that scripts/post.tcl reads (gain, offset, residual, periods, error). Every
deck takes `{vdd}` for its supply and `{fclk}` for its clock. Shared parts: tb/refs.spice
(an ideal supply, references through 1 kohm, VDD ramped from 0 V with every node at 0 V),
tb/env.spice (the IP, the sensor model tb/sensor.spice, the clock through a kit inverter, 2 pF
output loads), tb/pins.spice (static logic pins through 10 kohm), tb/powerup.spice (the reset
time and the calibration logic tb/logic.spice), tb/frozen.spice (the circuit with its switches
held in one phase, for ac and noise; it instantiates the drawn core, so signoff simulates its
extraction).

The whole-IP transients read the output filter's input, BOP - BON, not OUTP - OUTN: the filter
(spice/lpf.spice) has no DC path but its own, so its DC gain is 1 (gdc of the model bench's lpf
block bench: 0.99999989 / 0.99999985 / 0.99999992 at typ / slow / fast) and over whole periods of a settled level the two
means are equal. A level then settles with the CDS memory alone (about 1/7 a period at slow):
post.tcl skips 4 periods of each level and averages the next whole one; a level lasts 6
periods, since its data begin 100 ns after its step. The first level after power-up is read
after 10 periods (settle_periods), the offset after 7.

| bench | rows | what it simulates | span | wall time, one run (the clean-clone CI run of 1a62658 (2026-12-24)) |
|---|---|---|---|---|
| main | main_typ, main, main_cf2 | whole IP with the logic (d_cosim): power-up, reset, calibration of +230 fF at Cf = 1 pF, then at Cf = 4 pF dC = +100, -100 fF, then CF1 CF0 = 01 (Cf = 2 pF, code held) and dC = +100, -100 fF again; 6 periods a level | transient, 10 us + 8 + 16.7 + 24 periods; reltol 1e-4, xtrtol 7 | 688-743 s |
| gain | gain_pos, gain_neg, gain_pos_108, gain_neg_108 (+ 250 kHz stretch) | whole IP, trim 0, Cf = 4 pF, dC = 0 (11.7 periods from power-up), +100, -100 fF (6 periods each), at 100 and 250 kHz | transient, 23.7 periods; reltol 1e-4 | 271-322 s |
| linearity | nonlinearity | whole IP, Cf = 1 pF, 1.08 V: nine levels of dC over -100..+100 fF and a return to the first, 6 periods each, the first read 9.7 periods after VDD | transient, 10 us + 65.7 periods; reltol 1e-3 | 485-514 s |
| offset | offset (30 mismatch samples) | whole IP, C1 = C2, trim 0, Cf = 4 pF; the eighth period read | transient, 8.5 periods; reltol 1e-4 | 98-136 s a sample |
| cal | residual_p230, residual_m170, cal_periods (+ 250 kHz stretch) | as main, dC = 0, residual at Cf = 4 pF from DONE + 4 periods | transient, 10 us + 8 + 21 periods; reltol 1e-3, xtrtol 7 | 247-353 s |
| loop | ota_pm, ota_pm_reset, cmfb_pm, buffer_pm | frozen phase 2 and phase 1 circuits around the drawn core, loops broken at its ports INP, INN, Middlebrook double injection | op + 6 ac sweeps, 100 Hz-1 GHz | 7-8 s |
| startup | startup | bias block from 0 V (uic) through 1 ohm, and a copy released from its zero-current state | transient, 60 us | 1 s |
| supply | supply | whole IP, Cf = 4 pF, dC = +100 fF; mean VDD current over 4 whole periods | transient, 10 periods; reltol 1e-4 | 163 s |
| noise | noise (stretch) | .noise of the frozen circuits around the drawn core with the sampling folded in (an estimate): the reset sample in the auto-zero state, the signal sample in phase 2 | 2 op + 3 noise sweeps | 5-10 s |
| cmpoff | cmp_offset (30 mismatch samples) | the comparator alone, strobed by a kit inverter, inputs through 3 kohm and 0.1 pF at 0.55 V; binary search over strobes to 2.4 uV | 16 transients of 80 ns | 17-30 s a sample |
| switches | switch_settling (+ 250 kHz stretch) | cds, cmfb and feedback held in each phase: R_on of every mid-rail switch by a 10 kHz ac current, its load (the Cf reset with the sensor, pad, trim array and wire on INN), and its phase's high time from two phase generators at 100 and 250 kHz | op, ac, transient | 88-91 s |
| logic | logic_bench, logic_reset | Icarus: the search against a model of the path over 1803 cases (code within one step of ideal); rocap_cal around the real-number model with the typical corner's parameters (model/typ/params.svh), every C1 - C2 in -310..+310 fF at comparator offsets 0 and +-5.25 mV (residual within +-12 mV at Cf = 4 pF, 32 periods); reset test with unknown outputs | digital | 5 s |
| model | model_gain, model_cal | command bench (scripts/model.tcl bench): block benches of tb/model/ give the real-number model (model/rocap_model.sv) its parameters at the corner: feedback Cf by ac (cf.sp), trim bit weights and sign by the charge each moves (trim.sp), buffer gain and offset by dc (buf.sp), filter time constant and DC gain by ac (lpf.sp), and the drawn core as extracted with bias, phases, drivers, feedback, trim and buffers at dC = +-100 fF (core.sp: the charge amplifier's gain error, the CDS path gain and memory, the held offset); beside them the transistor gain bench tb/gain.sp; then the model on the same schedule, both measured by post.tcl; the model's calibration over -310..+310 fF and a 200 Hz sine | 18-period transient (core, reltol 1e-3), the gain bench's transient, ac and dc | 312-357 s |
| trimcal | trim_cal | command bench (scripts/model.tcl trimcal): the trim and feedback benches of tb/model/ alone, then the model's calibration over -310..+310 fF with those weights and Cf (the rest at design values) | short transients and ac | 18-19 s |
| flow | flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations | command bench (make flow, flow/run.tcl): rocap_cal on the kit's stock OpenROAD flow (sg13g2_stdcell, CORNERS = slow fast), then timed one library corner at a time with a 5 % derate; routing and antenna violations | 250 kHz clock | 99 s |
| core (signoff/core.toml) | core_gain | the drawn core as extracted, with the schematic feedback, sensor, drivers, phases and bias: the held CDS step between dC = +100 and -100 fF at Cf = 4 pF | transient, 18 periods | 140-152 s |

Every transient deck includes tb/steps.spice, bench-only breakpoints (generated by tb/steps.tcl):
every 2 ns over the 120 ns after CLK rises (the StrongARM decides), every 8 ns over the 140 ns
after it falls, every 16 ns over 0.7-1.3 us after it falls (PH2S at every corner and supply),
and every 10 ns through the 10 us supply ramp. Each window was found by a run that stopped
without it (doc/failures.md).

## What CI runs, and what it costs

CI (.ci/run, `make check`) runs signoff/rocap.toml on every core and signoff/core.toml on half
of them once rocap.toml reaches its planted faults; .ci/run prints the wall time and the
simulation's core-minutes (the wall time of every ngspice, Magic, Netgen and KLayout run in both
sign-off folders, scripts/simtime.tcl). In the clean-clone CI run of 1a62658 (2026-12-24, 8
cores, both configurations SIGNOFF PASS): wall time 42 min 0 s; 285.3 core-minutes in 148 runs;
the five longest runs main at fast, typ and slow (12.4, 11.6, 11.5 min) and linearity at slow
and fast (8.6, 8.3 min). signoff/rocap.toml's spec check took 32.8 minutes, its faults 8.9 more
(sh_wrong_phase's three gain runs, two at a time: signoff gives each of the three faults a third
of the jobs), with signoff/core.toml inside that tail. Core-minutes by bench: cal 58.0 (12
runs), offset 56.1 (30), gain 44.0 (9), main 35.4 (3), linearity 25.0 (3), the planted faults
about 15, model 16.5 (3), cmpoff 10.4 (30), core.toml about 8, the rest under 5 each.

The clean-clone CI run of 5060972 (same benches, comments and docs changed only) gave the same
figures, in 42 min 17 s and 291.0 core-minutes: the measure moves by a few core-minutes from run
to run, so the margin to 300 is under 10.

Against the limits of 45 minutes and 300 core-minutes this is met; against the aim of 30
minutes and 200 core-minutes it is not, and a machine of 2 cores would need about 145 minutes,
past CI's hard limit of 120. What separates it from the aim: a whole-IP period costs 10-14 s
of one core (about 13 ms a time point, the PSP103 evaluations; KLU did not help,
doc/failures.md), and CI runs about 1,400 whole-IP periods; the gain, main and offset benches
need reltol 1e-4 (1.55 times the cost of 1e-3: at 1e-3 the gain at fast read 0.24 % off and two
offset samples stopped); and the planted fault's 9 minutes run after the spec check. The next
levers, not taken yet: a cheaper whole-IP period (fewer breakpoints where no latch decides,
measured bench by bench), the model bench reusing the gain row's transistor run instead of its
own (16.5 core-minutes), and an offset bench that reads its period earlier than 7 periods after power-up.

Settings tried by hand (single runs of copies of the decks, 2026-12-24, whole IP with the core
extracted; failed trials are in doc/failures.md):

- xtrtol = 7 in the benches with the logic (main, cal): the cal bench at typ, +230 fF, read a
  residual 0.001 mV from the one at trtol 1, and ran 1.31 times as fast.
- The offset bench's settling: at slow, nominal sample, the mean of BOP - BON was 0.1475,
  0.1402 and 0.1365 mV over periods 7, 8 and 9 after the start and 0.1326 mV over period 15;
  the bench reads period 8.
- The gain bench at fast from the CI run's deck of 55790bb: reltol 1e-3 with trtol = 1, reltol
  3e-4, and reltol 1e-3 with chgtol = 1e-16 read gain_pos -1.556, -1.549 and -1.550 % (1e-4:
  -1.554 %), each taking as long as 1e-4 (253-300 s against 266 s), so 1e-4 stays.

## Shortened benches

The first cut's CI took 99-135 minutes and about 800 core-minutes (design review F10). Each
bench below was shortened or re-set; the table gives its figures at every corner from the
first cut's clean-clone CI run of ae97f84 (2026-12-23, the datasheet of then) and from the clean-clone CI run of 1a62658 (2026-12-24),
with the tolerance each must meet and why.

What changed, bench by bench:

- gain: reads BOP - BON; levels of 6 periods at both clocks (were 10 at 100 kHz, 25 at 250 kHz:
  34 and 79 periods, now 23.7); reltol 1e-4 as before (at 1e-3 the fast corner read gain_pos
  0.24 % off: doc/failures.md).
- main: reads BOP - BON; levels of 6 periods; main_cf2 printed from the same run after the
  4 pF levels (the first cut ran the bench twice, 45 periods after the reset each, now 40.7
  once); xtrtol 7 (the logic's XSPICE devices would force trtol to 1); reltol 1e-4.
- linearity: reads BOP - BON; levels of 6 periods (were 10: 110.7 periods, now 65.7);
  reltol 1e-3.
- cal: reads BOP - BON; 21 periods after the release (were 32); xtrtol 7; reltol 1e-3.
- offset: reads BOP - BON; 8.5 periods (were 16); reltol 1e-4 as before.
- model: its transistor run is tb/gain.sp, so it changed with the gain bench; the model's own
  gain schedule matches it; its core block bench at reltol 1e-3.
- every transient: the breakpoints above (the first cut's every 2 ns through 140 ns after CLK
  fell, every 4 ns over 0.9-1.3 us and every 5 ns through the ramp made about 2,500 time points
  a period).
- supply and core (signoff/core.toml): only the breakpoints changed.

Tolerances. Gain-type figures (err_pct, err_cf2_pct, err_pos_pct, err_neg_pct, gain_diff_pct,
core err_pct): 0.1 % absolute. The rows' limit is +-3 % (model_gain +-2 %) and the largest
figure is below 2 %, so 0.1 % is under a tenth of the margin; and the first cut's figures are
not known better than that: it read OUTP - OUTN 7 to 10 periods after each step through the
output filter's 5-11 us, where a first-order lag leaves up to e^(-70/11) = 0.17 % of a step at
the start of the read and about 0.1 % over it. Nonlinearity: 0.02 % FS
against 0.5 % FS. Residuals: 0.1 mV against +-12 mV. Offset: 0.1 mV a sample, 0.3 mV on mean
+- 3 sigma (0.1 mV on each sample moves the mean by at most 0.1 and the sigma by at most 0.1)
against +-8 mV; the first cut's per-sample figures are not kept in its run's records, so two
samples were rerun by hand from its deck. Periods: exact. Supply current: 1 uA against 550 uA.

| bench | row | corner | first cut (CI of ae97f84) | shortened (the clean-clone CI run of 1a62658 (2026-12-24)) | difference | tolerance |
|---|---|---|---|---|---|---|
| main | main_typ, main | typ | -1.263 | -1.283 | -0.020 % | +-0.1 %: within |
| main | main_typ, main | slow | -1.128 | -1.121 | +0.007 % | +-0.1 %: within |
| main | main_typ, main | fast | -1.534 | -1.564 | -0.030 % | +-0.1 %: within |
| main | main_cf2 | typ | -1.396 | -1.424 | -0.028 % | +-0.1 %: within |
| main | main_cf2 | slow | -1.211 | -1.211 | +0.000 % | +-0.1 %: within |
| main | main_cf2 | fast | -1.743 | -1.785 | -0.042 % | +-0.1 %: within |
| gain | gain_pos | typ | -1.239 | -1.279 | -0.040 % | +-0.1 %: within |
| gain | gain_pos | slow | -1.169 | -1.118 | +0.051 % | +-0.1 %: within |
| gain | gain_pos | fast | -1.564 | -1.554 | +0.010 % | +-0.1 %: within |
| gain | gain_neg | typ | -1.291 | -1.288 | +0.003 % | +-0.1 %: within |
| gain | gain_neg | slow | -1.102 | -1.123 | -0.021 % | +-0.1 %: within |
| gain | gain_neg | fast | -1.503 | -1.574 | -0.071 % | +-0.1 %: within |
| gain | gain_pos_108 | typ | -1.335 | -1.331 | +0.004 % | +-0.1 %: within |
| gain | gain_pos_108 | slow | -1.169 | -1.118 | +0.051 % | +-0.1 %: within |
| gain | gain_pos_108 | fast | -1.668 | -1.667 | +0.001 % | +-0.1 %: within |
| gain | gain_neg_108 | typ | -1.295 | -1.335 | -0.040 % | +-0.1 %: within |
| gain | gain_neg_108 | slow | -1.102 | -1.123 | -0.021 % | +-0.1 %: within |
| gain | gain_neg_108 | fast | -1.607 | -1.67 | -0.063 % | +-0.1 %: within |
| gain | gain_pos_250k (stretch) | typ | -1.388 | -1.46 | -0.072 % | +-0.1 %: within |
| gain | gain_pos_250k (stretch) | slow | -1.094 | -1.103 | -0.009 % | +-0.1 %: within |
| gain | gain_pos_250k (stretch) | fast | -1.844 | -1.865 | -0.021 % | +-0.1 %: within |
| gain | gain_neg_250k (stretch) | typ | -1.439 | -1.452 | -0.013 % | +-0.1 %: within |
| gain | gain_neg_250k (stretch) | slow | -1.109 | -1.144 | -0.035 % | +-0.1 %: within |
| gain | gain_neg_250k (stretch) | fast | -1.841 | -1.92 | -0.079 % | +-0.1 %: within |
| linearity | nonlinearity | typ | 0.03945 | 0.04011 | +0.001 % FS | +-0.02 % FS: within |
| linearity | nonlinearity | slow | 0.01605 | 0.01332 | -0.003 % FS | +-0.02 % FS: within |
| linearity | nonlinearity | fast | 0.2384 | 0.2278 | -0.011 % FS | +-0.02 % FS: within |
| cal | residual_p230 | typ | 0.3675 | 0.4387 | +0.071 mV | +-0.1 mV: within |
| cal | residual_p230 | slow | 0.05528 | 0.05628 | +0.001 mV | +-0.1 mV: within |
| cal | residual_p230 | fast | 0.3739 | 0.3838 | +0.010 mV | +-0.1 mV: within |
| cal | residual_m170 | typ | -1.078 | -1.007 | +0.071 mV | +-0.1 mV: within |
| cal | residual_m170 | slow | -0.6605 | -0.6585 | +0.002 mV | +-0.1 mV: within |
| cal | residual_m170 | fast | -1.421 | -1.41 | +0.011 mV | +-0.1 mV: within |
| cal | residual_p230_250k (stretch) | typ | 0.365 | 0.4072 | +0.042 mV | +-0.1 mV: within |
| cal | residual_p230_250k (stretch) | slow | 0.05008 | 0.05269 | +0.003 mV | +-0.1 mV: within |
| cal | residual_p230_250k (stretch) | fast | 0.1524 | 0.1707 | +0.018 mV | +-0.1 mV: within |
| cal | residual_m170_250k (stretch) | typ | -1.067 | -1.036 | +0.031 mV | +-0.1 mV: within |
| cal | residual_m170_250k (stretch) | slow | -0.7451 | -0.6619 | +0.083 mV | +-0.1 mV: within |
| cal | residual_m170_250k (stretch) | fast | -0.1317 | -0.1351 | -0.003 mV | +-0.1 mV: within |
| model | model_gain | typ | -0.08203 | -0.05914 | +0.023 % | +-0.1 %: within |
| model | model_gain | slow | -0.1283 | -0.08619 | +0.042 % | +-0.1 %: within |
| model | model_gain | fast | -0.06354 | -0.03307 | +0.030 % | +-0.1 %: within |
| cal, main | cal_periods (+ 250 kHz), periods of main | every corner | 13 | 13 | - | exact |
| supply | supply | typ | 132.6 | 132.6 | +0.00 uA | +-1 uA |
| offset | offset, mean - 3 sigma | slow | -2.458 | -2.445 | +0.013 mV | +-0.3 mV |
| offset | offset, mean + 3 sigma | slow | 2.74 | 2.753 | +0.013 mV | +-0.3 mV |
| offset | offset, sample 1 | slow | 1.1069 (first cut's deck, by hand) | 1.121 | +0.014 mV | +-0.1 mV |
| offset | offset, sample 2 | slow | 0.13405 (first cut's deck, by hand) | 0.1472 | +0.013 mV | +-0.1 mV |
| core (signoff/core.toml) | core_gain | typ | -1.267 | -1.267 | -0.000 % | +-0.1 % |
| core (signoff/core.toml) | core_gain | slow | -1.128 | -1.127 | +0.001 % | +-0.1 % |
| core (signoff/core.toml) | core_gain | fast | -1.495 | -1.494 | +0.001 % | +-0.1 % |

Re-set with another circuit, not shortened (so no tolerance applies; the review table gives
both): the loop and noise benches now simulate the drawn core as extracted (design review F7),
and the switch bench loads the Cf reset with the sensor, pad, trim array and wire on INN (F9).

| bench | figure | first cut, schematic (typ / slow / fast) | now, core extracted (typ / slow / fast; schematic in the review table) |
|---|---|---|---|
| loop | ota_pm (deg) | 89.0 / 93.5 / 88.6 | 88.24 / 91.94 / 88.00 |
| loop | ota_pm_reset (deg) | 104.7 / 95.0 / 109.7 (every phase-1 level at 0 V: invalid) | 88.45 / 92.64 / 88.19 |
| loop | cmfb_pm (deg) | 95.5 / 97.6 / 95.5 | 100.4 / 100.9 / 101.6 |
| loop | buffer_pm (deg) | 68.0 / 71.0 / 65.3 | 68.04 / 71.05 / 65.29 |
| noise | vn_uv (estimate) | 18.8 / 17.6 / 20.9 | 18.21 / 16.88 / 20.24 |
| switches | min_tau_100k, min_tau_250k | 859 / 29.0 / 2581; 261 / 10.1 / 861 | 858.9 / 28.97 / 2581; 260.9 / 10.08 / 861.4 (schematic; the CDS auto-zero switch stays the least) |

