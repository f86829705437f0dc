# Benches

Plain ngspice decks in tb/, each printing its figures as `name = number`; the transient ones
write a wrdata file that scripts/post.tcl reads (gain, offset, residual, periods, error). Every
deck takes `{vdd}` for its supply and `{fclk}` for its clock. Shared parts: tb/refs.spice
(the supply through 1 ohm, ramped from 0 V to {vdd} in 2 us with every node at 0 V, references through
1 kohm), tb/env.spice (the IP, the sensor model tb/sensor.spice, the clock through a kit
inverter, held high (phase 1, the reset) through the ramp and running from tclk0, the first
whole period after it, 2 pF output loads), tb/pins.spice (static logic pins through 10 kohm),
tb/powerup.spice (RST_N released 8 periods after tclk0, and the calibration logic
tb/logic.spice), tb/frozen.spice (the circuit with its switches held in one phase, for ac and
noise; it instantiates the drawn core, so signoff simulates its extraction).

The whole-IP transients but one read the output filter's input, BOP - BON: the filter
(spice/lpf.spice) has no DC path but its own, so its DC gain is 1 (gdc of the model bench's lpf
block bench: 0.99999989 / 0.99999985 / 0.99999992 at typ / slow / fast) and over whole periods
of a settled level the two means are equal. A level then settles with the CDS memory alone
(about 1/9 a period): a level lasts 5 periods and post.tcl reads its last whole period, which
begins 4 periods after the step (its 100 ns edge counted in). The first level after power-up
is read after 8 periods (settle_periods), the offset in period 5 to 6. The supply bench reads
the pins, V(OUTP) - V(OUTN), against BOP - BON over the same two whole periods (row pins), so
the filter and the top's wiring from it to the pins are read too (design review F14).

| bench | rows | what it simulates | span | wall time, one run (the clean-clone CI run of c842715 (2026-12-25), eight runs at once on cores 2.3-2.8 times as slow as 9c88d6c's so) |
|---|---|---|---|---|
| main | main_typ, main, main_cf2 | whole IP with the logic (d_cosim): power-up, reset, calibration of +230 fF at Cf = 1 pF, then at Cf = 4 pF dC = +100, -100 fF, then CF1 CF0 = 01 (Cf = 2 pF, code held) and dC = +100, -100 fF again; 5 periods a level | transient, 1 + 8 + 34.7 periods; reltol 1e-4, xtrtol 7 | 1592-1646 s |
| gain | gain_pos, gain_neg, gain_pos_108, gain_neg_108, gain_pos_env, gain_neg_env (+ 250 kHz stretch) | whole IP, trim 0, Cf = 4 pF, dC = 0 (9.7 periods from power-up, read after 8), +100, -100 fF (5 periods each), at 100 and 250 kHz; the *_env rows with the sensor envelope's far corner (10 kohm lead, 5 pF more on the proof mass, 2 pF more on each electrode: tb/sensor.spice), one more run a corner | transient, 19.7 periods; reltol 1e-4 | 568-721 s |
| linearity | nonlinearity | whole IP, Cf = 1 pF, 1.08 V: nine levels of dC over -100..+100 fF and a return to the first, 5 periods each, the first read 9.7 periods after power-up | transient, 56.7 periods; reltol 1e-4 | 1766-1830 s |
| offset | offset (30 mismatch samples) | whole IP, C1 = C2, trim 0, Cf = 4 pF; period 5 to 6 read | transient, 6 periods; reltol 1e-3 (1e-4 until 2026-12-25: tb/offset.sp) | 121-158 s a sample |
| cal | residual_p230, residual_m170, cal_periods (+ 250 kHz stretch) | as main, dC = 0, residual at Cf = 4 pF from DONE + 4 periods | transient, 1 + 8 + 21 periods; reltol 1e-4, xtrtol 7 | 987-1192 s |
| loop | ota_pm, ota_pm_reset, cmfb_pm, buffer_pm, cm_loop_gain, gain_imbalance | frozen phase 2 and phase 1 circuits around the drawn core, loops broken at its ports INP, INN, Middlebrook double injection; the common-mode loop's gain at 100 Hz; then phase 2 again, a test charge on MASS at 100 Hz with 1 aF and 1 pF more on MASS (the gain's change a pF) | 3 op + 6 ac sweeps, 100 Hz-1 GHz, 2 ac points | 17-26 s |
| startup | startup | bias block from 0 V (uic) through 1 ohm, and a copy released from its zero-current state | transient, 60 us | 1-2 s |
| supply | supply, pins, pins_level | whole IP, Cf = 4 pF, dC = +100 fF; mean VDD current over periods 5 to 9; V(OUTP) - V(OUTN) against BOP - BON over periods 9 to 11 (7 to 9 until the auto-zero moved, tb/supply.sp), and against 2*dC*Vp/Cf (pins_level, +-10 %: the planted fault sh_wrong_phase is aimed at it) | transient, 11 periods; reltol 1e-3 | 212-245 s |
| noise | noise (stretch) | .noise of the frozen circuits around the drawn core with the sampling folded in (an estimate): the reset state (what the Cf reset leaves, counted at the az_settle bound), the reset sample V(A) - V(OUT) in the auto-zero state, the signal sample in phase 2 | 3 op + 4 noise sweeps | 15-22 s |
| cmpoff | cmp_offset (30 mismatch samples) | the comparator alone, strobed by a kit inverter, the drawn comparator as extracted, inputs through 3 kohm and 60 fF at 0.55 V; binary search over 12 strobes to 39 uV | 12 transients of 80 ns | 30-48 s a sample |
| switches | switch_settling (+ 250 kHz stretch) | cds, cmfb and feedback held in each phase: R_on of every mid-rail switch by a 10 kHz ac current, its load (the Cf reset with the sensor, pad, trim array and wire on INN), and its phase's high time from two phase generators at 100 and 250 kHz | op, ac, transient | 151-155 s |
| logic | logic_bench, logic_reset | Icarus: the search against a model of the path over 1803 cases (code within one step of ideal); rocap_cal around the real-number model with the typical corner's parameters (model/typ/params.svh), every C1 - C2 in -310..+310 fF at comparator offsets 0 and +-5.25 mV (residual within +-12 mV at Cf = 4 pF, 32 periods); reset test with unknown outputs | digital | 9 s |
| model | model_gain, model_cal | command bench (scripts/model.tcl bench): block benches of tb/model/ give the real-number model (model/rocap_model.sv) its parameters at the corner: feedback Cf by ac (cf.sp), trim bit weights and sign by the charge each moves (trim.sp), buffer gain and offset by dc (buf.sp), filter time constant and DC gain by ac (lpf.sp), and the drawn core as extracted with bias, phases, drivers, feedback, trim and buffers at dC = +-100 fF (core.sp: the charge amplifier's gain error, the CDS path gain and memory, the held offset); beside them the transistor gain bench tb/gain.sp; then the model on the same schedule, both measured by post.tcl; the model's calibration over -310..+310 fF and a 200 Hz sine | 18-period transient (core, reltol 1e-3), the gain bench's transient, ac and dc | 711-759 s |
| trimcal | trim_cal | command bench (scripts/model.tcl trimcal): the trim and feedback benches of tb/model/ alone, then the model's calibration over -310..+310 fF with those weights and Cf (the rest at design values) | short transients and ac | 29-39 s |
| flow | flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations | command bench (make flow, flow/run.tcl): rocap_cal on the kit's stock OpenROAD flow (sg13g2_stdcell, CORNERS = slow fast), then timed one library corner at a time with a 5 % derate; routing and antenna violations | 250 kHz clock | 164 s |
| core (signoff/core.toml) | core_gain, az_settle, az_settle_1p | the drawn core as extracted, with the schematic feedback, sensor, drivers, phases and bias: the held CDS step between dC = +100 and -100 fF at Cf = 4 pF; in period 9 a +-50 fC differential charge on the summing nodes as the Cf reset opens, and the step it leaves at the OTA outputs over the last 0.5 us before PHAZ falls (against the period before); then Cf = 1 pF from period 18 and the same in period 20; one run a corner (make az-250k runs it at 250 kHz, not in CI) | transient, 21.6 periods | 379-400 s |
| feedback (signoff/feedback.toml) | cf_match (+ cf_match_1p, pn_match, stretch) | the drawn feedback block as extracted, every pin on a DC source: Cf of each side at each code (ac transcapacitance at 100 kHz) against n cap_cmim units, and the reset gate's R_on | op + 13 ac points | 2-5 s |
| trim (signoff/trim.toml) | trim_dnl (+ trim_range, stretch) | the drawn trim array as extracted, MASS held at 0.65 V, PH2 high: C(code) into MASS from an ac source on VEXH for every code 0..31 at T5 = 1, the worst step against the LSB, and C(31) at T5 = 0 from VEXL | 35 ac points | 8-19 s |
| cmp (signoff/cmp.toml) | cmp_decision | the drawn comparator as extracted, driven as in cmpoff: four strobes at +1, -1, +1, -1 mV, STB rising to OUT settled, each decision checked | transient, 240 ns | 25-34 s |

Every transient deck includes tb/steps.spice, bench-only breakpoints (generated by tb/steps.tcl):
every 2 ns over the 120 ns after CLK rises and every 1 ns over 10-30 ns of it (the StrongARM decides, and its outputs and the
logic's inputs slew), every 8 ns over 0.8-1.3 us after it rises (the Cf reset's early end, since
the auto-zero moved to the end of phase 1), every 8 ns over the 140 ns after it falls and every 2 ns over 18-64 ns of it (PHAZ falls, PH2 rises and the electrodes step), every 8 ns over 0.7-1.3 us
after it falls (PH2S at every corner and supply), and once, every 10 ns through the 2 us supply
ramp and every 20 ns over the 2 us after it (the bias's start-up at slow). Each window was found
by a run that stopped without it (doc/failures.md).

## What CI runs, and what it costs

CI (.ci/run, `make check`) runs signoff/rocap.toml on every core and signoff/core.toml on half
of them once rocap.toml reaches its planted faults. At its end, pass or fail, .ci/run prints its
wall time, the CPU time of every process that it started, from bash's own accounting of its
children (`times`: user and system), and its five longest runs (wall time, from each run's
command file to its log). Nothing parses signoff's folders for the CPU figure.

In the clean-clone CI run of c842715 (2026-12-25, 8 cores, empty HOME, every configuration
SIGNOFF PASS), the first with the auto-zero at the end of phase 1 and the feedback block, trim
array and comparator drawn and extracted: wall time 93 min 30 s; CPU time of every process
714.3 CPU-minutes (user 712.2 min, system 2.1 min by the shell's own `time` of .ci/run). By bench, the wall
time of its runs in minutes (one ngspice thread each; the number of runs in brackets): cal
222.2 (12), gain 128.8 (12), linearity 90.0
(3), main 80.8 (3), offset 69.7
(30), model 36.8 (3), core (signoff/core.toml)
19.6 (3), the planted faults' supply runs 11.0
(sh_wrong_phase) and 11.2 (lpf_outputs_swapped), cmpoff
17.1 (30), supply 11.5 (3), switches
7.7 (3), flow 2.7, the three drawn blocks' own rows
0.2 (feedback), 0.7 (trim) and 1.5 (cmp), the rest
under 3 each.

These figures are of a machine whose cores, eight runs at once as CI runs them, are about 2.5
times as slow as those of the runs below (with two runs at once about 1.7 times: 340 s below): on it, beside the CI run of 8845800 (the same benches but for one breakpoint window),
9c88d6c's circuit (commit ae8e27e), its gain bench at typ, took 517 s (28,152 time points),
against 187-220 s for the gain runs of 9c88d6c's own CI, and the OpenROAD flow of the unchanged
logic took 2.7 minutes here against 80 s there. What this design adds to a whole-IP run,
measured on that machine after the CI run of c842715, the gain bench at typ, runs side by side:
9c88d6c's circuit 340 s (28,152 time points) against 439 s (37,409) for this design
with the feedback block, trim array and comparator from their schematics (layout keys taken out
of a copy's signoff/rocap.toml), +29 % for the auto-zero at the end of phase 1 with the
breakpoint windows added since (the Cf reset's early end, the StrongARM every 1 ns, PH2's rise
every 2 ns), in time points (33 % more): the reset's early end is a second settling of the charge
amplifier in every period, at reltol 1e-4; and, five runs side by side, none of the three
extracted 479 s, the feedback block alone 487 s (+1.7 %), the trim array alone 497 s (+3.8 %),
the comparator alone 491 s (+2.5 %), all three 503 s (+5.0 %), in the cost of a time point (about
680 more parasitic capacitors; the time points within 1.5 %). A comparison made during the CI
run of 8845800, under other loads (655 s against 741 s), had read +13 % for the three blocks;
the side-by-side runs replace it. The CI run of 8845800 itself (107 min 59 s, 801.3
CPU-minutes, with comparison runs beside it on the same cores) failed on one run: gain_pos_env at fast stopped with "timestep too small" as PH2
rose (doc/failures.md); the 2 ns window there is the only change to the run above.
Saved in the same work: the core bench one run a corner, not three (the 1 pF case after the 4 pF
one in the same run); the planted fault sh_wrong_phase run on the supply bench (11 periods), not
the gain bench (19.7); the offset bench at reltol 1e-3 (30 samples at slow ran to their ends and
read within 4.2 uV of 1e-4; tb/offset.sp); the 250 kHz auto-zero case in `make az-250k`, not CI.
Against the limits of 45 minutes and 300 CPU-minutes this run is past both on this machine;
714.3 / 2.3-2.8 estimates 255-310 CPU-minutes on the machine of 9c88d6c, which does not show
it within 300 there: signoff/pending (ci-time). The clean-clone CI runs of f4cf5d8 and 17533ab
(2026-12-26, the same circuits and benches, every configuration SIGNOFF PASS) took 39 min 52 s
and 302.3 CPU-minutes and 42 min 6 s and 319.6 CPU-minutes: within 45 minutes, past 300. Those
of 5573950 and be12812 (2026-12-26, two tap columns more in the feedback block's layout, every
configuration SIGNOFF PASS) took 59 min 13 s and 444.9 CPU-minutes and 64 min 43 s and 492.7
CPU-minutes, past both, with linearity at 17.4-20.7 minutes a corner and main at 15.7-19.2
against 12.3-13.1 and 11.3-11.5 before, a slower machine as far as the runs show. Levers not yet taken are those below (the phase
generator with fewer devices, residual_p230 from the main bench's own calibration, the model
bench's gain transient), and now the reset's early end, with which a whole-IP period takes about
33 % more time points (which of them the settling needs and which the error control adds was not
taken apart).

In the clean-clone CI run of 9c88d6c (2026-12-25 05:55-06:31 UTC; 8 cores, empty HOME, both configurations SIGNOFF PASS): wall time 35 min 52 s; CPU time of
every process 246.3 CPU-minutes (user 245.6 + system 0.8; the shell's own `time` of .ci/run
gave the same); the five longest runs linearity at slow, typ and fast (9.9, 9.7, 9.4 min) and
main at fast and slow (9.3, 8.9 min). By bench, the wall time of its runs in minutes (one
ngspice thread each, so about their CPU time; the number of runs in brackets): cal 70.1 (12),
gain 39.9 (12), offset 32.0 (30), linearity 29.0 (3), main 27.0 (3), the planted faults 13.8
(sh_wrong_phase's three gain runs 9.8, lpf_outputs_swapped's three supply runs 3.3,
trim_sign_swapped and judge_first_sample 0.8), model 11.2 (3), cmpoff 6.5 (30), core
(signoff/core.toml) 6.3 (3), switches 3.5 (3), supply 3.3 (3), the rest under 2 each. The sensor
envelope's rows cost one gain run a corner, 589 s together (gain_pos_env and gain_neg_env), and
the loop bench's two more ac points (imb_pct_pf) under a second a run; the whole run took 19.0
CPU-minutes and 2 min 44 s less than the CI run of a14501a below, with every whole-IP bench
shorter (cal 70.1 against 82.8 minutes). The circuit's changes in between were the CMFB's (top
sources on CMC, 2 pF sense and refresh capacitors, CMC guarded in the layout) and the sensor
model's lead and parasitics at their nominal point (a 1 mohm resistor and a 1 aF capacitor);
the time points of a run were not counted, so why each run is shorter is not shown.

The CI run before it, of a14501a (2026-12-25) (8 cores, empty HOME, both configurations SIGNOFF PASS): wall time 38 min 36 s; CPU time of
every process 265.3 CPU-minutes (user 264.5 + system 0.8; the shell's own `time` of .ci/run gave the same); the five longest runs linearity at slow, typ and fast (10.3, 9.8, 9.7 min) and main at fast and slow (9.2, 8.8 min). By bench, the wall time of its
runs in minutes (one ngspice thread each, so about their CPU time; the number of runs in brackets): cal 82.8 (12 runs), gain 35.0 (9), offset 34.1 (30), linearity 29.8 (3), main 26.8 (3), the planted faults 15.8 (sh_wrong_phase's three gain runs 10.9, lpf_outputs_swapped's three supply runs 3.6, trim_sign_swapped 1.1), model 13.2 (3), cmpoff 8.8 (30), core (signoff/core.toml) 7.0 (3), supply 4.5 (3), switches 4.0 (3), the rest under 2 each.

Against the limits of 45 minutes and 300 CPU-minutes both runs are within; against the aim of
30 minutes and 200 CPU-minutes neither is (9c88d6c: 5.9 minutes and 46.3 CPU-minutes above
it), and a machine of 2 cores would need about 125 minutes for 9c88d6c (the CPU time over 2,
plus the flow's and the tests' serial minutes) and about 140 for a14501a, past CI's hard limit
of 120.
Three recorded attempts at 200, each a whole `signoff run signoff/rocap.toml` or the benches
that it moved, 2026-12-24:

1. The schedules (commits ccbe39c and 0387550): the supply ramp in 2 us with the clock held
   through it, not 10 us with it running (the ramp had taken about 5,000 time points, four
   periods' worth, in every run from power-up: 5,013 of 32,380 in the gain bench at slow; now
   about 1,500); levels of 5 periods, not 6; the offset read in period 5 to 6, not 7 to 8; the
   supply bench 9 periods, not 10; the cal and linearity benches at reltol 1e-3. A run of the
   work tree, beside other runs on the same cores, counted about 244 CPU-minutes of user time.
2. Fewer time points a period: the rise window of every 2 ns cut from 120 to 60 ns after CLK
   rises (1,206 to 1,132 accepted time points a period in a whole-IP run at slow, 6 % fewer). Taken
   back: offset sample 20 at slow with the 1 ohm supply stopped in the 60 ns that had lost their
   breakpoints (doc/failures.md).
3. reltol 1e-3 wherever a row's tolerance seemed to allow it (about 800 accepted points a
   period against 1,200, each run about 1.55 times as short): taken back in the cal bench, where
   two sweeps of make cal-sweep stopped 2 of 18 runs each and read every fast residual
   0.21-0.35 mV off (design review F16), and in the linearity bench, which read 0.480 % FS at
   fast against 0.236 % FS at 1e-4 (doc/failures.md). Only the supply bench, whose figures are
   wanted to 1 uA and 0.2 %, stays at 1e-3.

Since then the PH2S window every 8 ns, not 16 (about 3 % more time points a period), for a
stop of the cal bench at typ at 1e-4 (doc/failures.md). The clean-clone CI run of 255600b, the
same benches, passed in 39 min 36 s with the same figures; its .ci/run printed 0.0
CPU-minutes, since it read bash's `times` in a subshell (fixed in a14501a), and the shell's own
`time` of that run gave user 273.0 + system 0.9 = 273.9 CPU-minutes.

What separated a14501a's figure from 200: about 65 CPU-minutes, and from 30 minutes about 9 (for 9c88d6c, 46 CPU-minutes and 6 minutes):
the spec check's longest runs are the linearity bench's three (10 minutes each at reltol 1e-4)
and the planted fault sh_wrong_phase runs after the spec check. The round's savings (the ramp,
the shorter levels, offset and supply spans) were spent on the soundness fixes of the same round
(cal and linearity back at 1e-4, the 120 ns rise window, the 8 ns PH2S window): 265 CPU-minutes
against the 274.4 that the shell counted for 9d95309. A whole-IP period costs 10-14 s of one core at reltol 1e-4 (about 13 ms a time point, the PSP103 evaluations of some 390 MOS devices; KLU did not help), and CI runs about 1,200 whole-IP periods, every one of them now at 1e-4 but the supply bench's. The cal bench alone is 82.8 CPU-minutes: 12 runs of 30 periods, 6 of them the 250 kHz stretch rows. Levers not yet taken, each with its estimate: the phase generator, 115 of the 390 devices, with fewer devices and the same timing (up to a quarter of every whole-IP period, some 50-60 CPU-minutes, to be weighed with the auto-zero work that moves PHAZ); the main bench printing residual_p230 from its own calibration of +230 fF, as it prints main_cf2 (about 6 periods more in each of 3 main runs against 3 cal runs of 30 periods: some 15 CPU-minutes); the model bench's own gain transient shortened to the two levels that model_gain reads (some 3 CPU-minutes).


## Shortened benches

The first cut's CI took 99-135 minutes and about 800 core-minutes (design review F10); the
clean-clone CI run of 1a62658 (2026-12-24) took 42 minutes and, by the shell's count of the
same benches on 9d95309, 274.4 CPU-minutes (F17). Each bench below was shortened or re-set
twice; the table gives its figures at every corner from the first cut's clean-clone CI run of
ae97f84 (2026-12-23), from the clean-clone CI run of 1a62658 and from the clean-clone CI run of a14501a (2026-12-25), with the
tolerance each must meet against the run before it and why.

First round (ae97f84 to 1a62658):

- every whole-IP bench reads BOP - BON, levels of 6 periods (were 10-25); main prints main_cf2
  from the same run; xtrtol 7 in the benches with the logic; linearity, cal and offset at
  reltol 1e-3 (offset back at 1e-4 by 1a62658); breakpoints every 2 ns only through the
  StrongARM's decision (the first cut's windows made about 2,500 time points a period).

Second round (1a62658 to a14501a):

- every transient from power-up: the supply ramps in 2 us, not 10, with CLK held high (the
  reset) until the first whole period after it, and breakpoints every 10 ns through the ramp and
  every 20 ns over the 2 us after it: the 10 us ramp with the clock running took about 5,000
  time points, four periods' worth, in every run (gain at slow, 9d95309: 5,013 of 32,380).
- every transient: the periodic breakpoint source starts 0.25 ns late, so that none of its
  corners falls a rounding error from the clock's (4 of 30 samples of make mc-cal stopped there:
  doc/failures.md); the windows move by an eighth of their finest spacing.
- gain: levels of 5 periods, the zero level read after 8 periods (19.7 periods, were 23.7);
  reltol 1e-4 as before.
- main: levels of 5 periods (43.7 periods, were 49.7); reltol 1e-4 as before.
- linearity: levels of 5 periods (56.7 periods, were 66.7); reltol 1e-4
  (was 1e-3, where this deck read 0.480 % FS at fast against 0.236 % FS at 1e-4:
  doc/failures.md).
- cal: reltol 1e-4 (was 1e-3, where the sweep of make cal-sweep stopped 2 of 18 runs and read
  the fast corner's residuals 0.24-0.35 mV high: design review F16); the same 21 periods after
  the release.
- offset: 6 periods, period 5 to 6 read (were 8.5, period 7 to 8); reltol 1e-4 as before.
- supply: 9 periods (were 10), the current over periods 5 to 9, and the pins row over 7 to 9.
- model and core (signoff/core.toml): the clock held through the 2 us ramp; the model's own
  gain schedule follows tb/gain.sp.
- cmpoff: the binary search in 12 strobes to 39 uV (was 16 to 2.4 uV).

Tolerances, each against the run before it. Gain-type figures (err_pct, err_cf2_pct,
err_pos_pct, err_neg_pct, gain_diff_pct, core err_pct): 0.1 % absolute. The rows' limit is +-3 % (model_gain +-2 %) and the largest
figure is below 2 %, so 0.1 % is under a tenth of the margin; and the first cut's figures are
not known better than that: it read OUTP - OUTN 7 to 10 periods after each step through the
output filter's 5-11 us, where a first-order lag leaves up to e^(-70/11) = 0.17 % of a step at
the start of the read and about 0.1 % over it. Nonlinearity: 0.02 % FS
against 0.5 % FS. Residuals: 0.1 mV against +-12 mV. Offset: 0.1 mV a sample, 0.3 mV on mean
+- 3 sigma (0.1 mV on each sample moves the mean by at most 0.1 and the sigma by at most 0.1)
against +-8 mV; the first cut's per-sample figures are not kept in its run's records, so two
samples were rerun by hand from its deck. Periods: exact. Supply current: 1 uA against 550 uA
(the second round reads periods 5 to 9 of 9, the first read 4 whole periods of 10).

| bench | row | corner | first cut (CI of ae97f84) | CI of 1a62658 (2026-12-24) | CI of a14501a (2026-12-25) | a14501a - 1a62658 | tolerance |
|---|---|---|---|---|---|---|---|
| main | main_typ, main | typ | -1.263 | -1.283 | -1.284 | -0.001 % | +-0.1 %: within |
| main | main_typ, main | slow | -1.128 | -1.121 | -1.122 | -0.001 % | +-0.1 %: within |
| main | main_typ, main | fast | -1.534 | -1.564 | -1.564 | +0.000 % | +-0.1 %: within |
| main | main_cf2 | typ | -1.396 | -1.424 | -1.428 | -0.004 % | +-0.1 %: within |
| main | main_cf2 | slow | -1.211 | -1.211 | -1.211 | -0.000 % | +-0.1 %: within |
| main | main_cf2 | fast | -1.743 | -1.785 | -1.785 | +0.000 % | +-0.1 %: within |
| gain | gain_pos | typ | -1.239 | -1.279 | -1.293 | -0.014 % | +-0.1 %: within |
| gain | gain_pos | slow | -1.169 | -1.118 | -1.133 | -0.015 % | +-0.1 %: within |
| gain | gain_pos | fast | -1.564 | -1.554 | -1.562 | -0.008 % | +-0.1 %: within |
| gain | gain_neg | typ | -1.291 | -1.288 | -1.275 | +0.013 % | +-0.1 %: within |
| gain | gain_neg | slow | -1.102 | -1.123 | -1.109 | +0.014 % | +-0.1 %: within |
| gain | gain_neg | fast | -1.503 | -1.574 | -1.568 | +0.006 % | +-0.1 %: within |
| gain | gain_pos_108 | typ | -1.335 | -1.331 | -1.346 | -0.015 % | +-0.1 %: within |
| gain | gain_pos_108 | slow | -1.169 | -1.118 | -1.133 | -0.015 % | +-0.1 %: within |
| gain | gain_pos_108 | fast | -1.668 | -1.667 | -1.675 | -0.008 % | +-0.1 %: within |
| gain | gain_neg_108 | typ | -1.295 | -1.335 | -1.319 | +0.016 % | +-0.1 %: within |
| gain | gain_neg_108 | slow | -1.102 | -1.123 | -1.109 | +0.014 % | +-0.1 %: within |
| gain | gain_neg_108 | fast | -1.607 | -1.67 | -1.663 | +0.007 % | +-0.1 %: within |
| gain | gain_pos_250k (stretch) | typ | -1.388 | -1.46 | -1.509 | -0.049 % | +-0.1 %: within |
| gain | gain_pos_250k (stretch) | slow | -1.094 | -1.103 | -1.134 | -0.031 % | +-0.1 %: within |
| gain | gain_pos_250k (stretch) | fast | -1.844 | -1.865 | -1.927 | -0.062 % | +-0.1 %: within |
| gain | gain_neg_250k (stretch) | typ | -1.439 | -1.452 | -1.404 | +0.048 % | +-0.1 %: within |
| gain | gain_neg_250k (stretch) | slow | -1.109 | -1.144 | -1.116 | +0.028 % | +-0.1 %: within |
| gain | gain_neg_250k (stretch) | fast | -1.841 | -1.92 | -1.863 | +0.057 % | +-0.1 %: within |
| linearity | nonlinearity | typ | 0.03945 | 0.04011 | 0.03933 | -0.001 % FS | +-0.02 % FS: within |
| linearity | nonlinearity | slow | 0.01605 | 0.01332 | 0.01565 | +0.002 % FS | +-0.02 % FS: within |
| linearity | nonlinearity | fast | 0.2384 | 0.2278 | 0.2353 | +0.008 % FS | +-0.02 % FS: within |
| cal | residual_p230 | typ | 0.3675 | 0.4387 | 0.3678 | -0.071 mV | +-0.1 mV: within |
| cal | residual_p230 | slow | 0.05528 | 0.05628 | 0.05586 | -0.000 mV | +-0.1 mV: within |
| cal | residual_p230 | fast | 0.3739 | 0.3838 | 0.3762 | -0.008 mV | +-0.1 mV: within |
| cal | residual_m170 | typ | -1.078 | -1.007 | -1.079 | -0.072 mV | +-0.1 mV: within |
| cal | residual_m170 | slow | -0.6605 | -0.6585 | -0.66 | -0.002 mV | +-0.1 mV: within |
| cal | residual_m170 | fast | -1.421 | -1.41 | -1.418 | -0.008 mV | +-0.1 mV: within |
| cal | residual_p230_250k (stretch) | typ | 0.365 | 0.4072 | 0.3393 | -0.068 mV | +-0.1 mV: within |
| cal | residual_p230_250k (stretch) | slow | 0.05008 | 0.05269 | 0.05137 | -0.001 mV | +-0.1 mV: within |
| cal | residual_p230_250k (stretch) | fast | 0.1524 | 0.1707 | 0.1629 | -0.008 mV | +-0.1 mV: within |
| cal | residual_m170_250k (stretch) | typ | -1.067 | -1.036 | -1.102 | -0.066 mV | +-0.1 mV: within |
| cal | residual_m170_250k (stretch) | slow | -0.7451 | -0.6619 | -0.6632 | -0.001 mV | +-0.1 mV: within |
| cal | residual_m170_250k (stretch) | fast | -0.1317 | -0.1351 | -0.1447 | -0.010 mV | +-0.1 mV: within |
| model | model_gain | typ | -0.08203 | -0.05914 | -0.07665 | -0.018 % | +-0.1 %: within |
| model | model_gain | slow | -0.1283 | -0.08619 | -0.1014 | -0.015 % | +-0.1 %: within |
| model | model_gain | fast | -0.06354 | -0.03307 | -0.03832 | -0.005 % | +-0.1 %: within |
| cal, main | cal_periods (+ 250 kHz), periods of main | every corner | 13 | 13 | 13 | - | exact: same |
| supply | supply | typ | 132.6 | 132.6 | 132.6 | +0.012 uA | +-1 uA: within |
| offset | offset, mean - 3 sigma | slow | -2.458 | -2.445 | -2.399 | +0.046 mV | +-0.3 mV: within |
| offset | offset, mean + 3 sigma | slow | 2.74 | 2.753 | 2.79 | +0.037 mV | +-0.3 mV: within |
| offset | offset, sample 1 | slow | 1.1069 (first cut's deck, by hand) | 1.121 | 1.16 | +0.039 mV | +-0.1 mV: within |
| offset | offset, sample 2 | slow | 0.13405 (first cut's deck, by hand) | 0.1472 | 0.1761 | +0.029 mV | +-0.1 mV: within |
| core (signoff/core.toml) | core_gain | typ | -1.267 | -1.267 | -1.265 | +0.002 % | +-0.1 %: within |
| core (signoff/core.toml) | core_gain | slow | -1.128 | -1.127 | -1.127 | -0.000 % | +-0.1 %: within |
| core (signoff/core.toml) | core_gain | fast | -1.495 | -1.494 | -1.494 | +0.000 % | +-0.1 %: within |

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

