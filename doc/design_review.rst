Design review: findings, fixes and the runs that show them
==========================================================

The project's review table: each finding of the design review of the plan (R1-R8) and of the
reviews of the first, second and third landings (F1-F18) and of the second-axis plan and the
realistic sensor (F19-F23), its fix in the design, the test or run that shows it fixed, and that
run's latest result; then the cases of the second review of the plan.
Unless a line says otherwise, figures come from the clean-clone CI run of c842715 (2026-12-25:
``signoff run signoff/rocap.toml``, the whole-IP benches with the drawn core, feedback block,
trim array and comparator simulated as extracted from their layouts and every other block from
its schematic, and ``signoff run`` of signoff/core.toml, signoff/feedback.toml,
signoff/trim.toml and signoff/cmp.toml, each drawn block alone), as doc/datasheet.md gives them; "schematic" or
"extracted" is said where a figure is quoted. Corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V,
-40 C, res and cap wcs), fast (ff, 1.32 V, 85 C, res and cap bcs). What is not met stands in
``signoff/pending`` with its reason.

Review of the plan (R1-R8)
--------------------------

R1. Gain depends on the mismatch between the two input networks
   Fix: the SC CMFB (``spice/cmfb.spice``) senses the summing nodes and holds them at VCMI, so Cf
   carries the whole charge. Test: rows ``gain_pos``, ``gain_neg``, ``main``, ``main_typ`` at
   every corner, with the 1 pF pad on MASS (``tb/sensor.spice``), and the own rows
   ``gain_pos_108``, ``gain_neg_108`` at 1.08 V. Latest: gain_pos -1.26 / -1.12 / -1.48 %,
   gain_neg -1.28 / -1.12 / -1.53 % (typ / slow / fast), main -1.27 / -1.12 / -1.50 %, main_cf2
   -1.41 / -1.20 / -1.72 %, gain_1p (Cf = 1 pF, the linearity bench's slope at 1.08 V)
   -1.58 / -1.16 / -2.16 %: met. The own rows at 1.08 V: gain_pos_108 -1.31 / -1.12 / -1.57 %,
   gain_neg_108 -1.32 / -1.12 / -1.59 %: met (the CI run of 9c88d6c, before the auto-zero moved
   and the feedback block, trim array and comparator were drawn: gain_pos -1.21 / -1.11 /
   -1.38 %). Where the error comes from moved with those changes: the core bench (the drawn core
   extracted, the feedback block from its schematic) reads core_gain -0.82 / -0.71 / -1.00 % (-1.24 /
   -1.14 / -1.42 % in the CI run of 9c88d6c, where CAZ sampled 20 ns after the reset opened), and
   the gain bench at typ (``signoff sim`` of c842715 with layout keys taken out of copies of
   signoff/rocap.toml, 2026-12-25) read gain_pos -0.786 % with the feedback block, trim array and
   comparator from their schematics, -1.256 % with the feedback block alone extracted, -0.787 %
   with the trim array or the comparator alone, and -1.259 % with all three: about 0.47 % of the
   error comes with the drawn feedback block (its cf_match is 0.11 % at 4 pF, so most of it is
   not its Cf; what in its wiring makes it was not taken apart).
   That the gain does not depend on how well the dummy matches MASS holds only as far as the
   summing nodes' common-mode loop is strong: F23, whose rows hold the gain for the sensor
   envelope's capacitance on MASS.

R2. The output sign was inverted
   Fix: E1 = VEXH outside phase 2 (``spice/drive.spice``); trim units with T5 = 1 step like E2;
   CMPO = 1 for OUTP > OUTN; the logic keeps a bit while CMPO = T5. Test: ``gain_pos`` (a
   swapped sign reads -200 %), tcltest cases ``gain_error-swapped``, ``span_error-swapped`` and
   ``post-gain-swapped`` (``tests/measure.test``), ``residual_p230``, ``residual_m170``.
   Latest: sign correct at every corner (gain_pos -1.26 / -1.12 / -1.48 %, not -200 %); the
   swapped-sign cases pass (``make test``: 258 passed, 0 failed); residuals below 2 mV (R5).

R3. The sample-and-hold was transparent for the whole of phase 2
   Fix: the S/H closes on PH2S, which ``spice/phases.spice`` raises about 1 us after PH2 from a
   bias-starved ramp. Test: gain rows at every corner, ``gain_pos_250k``, ``gain_neg_250k``
   (stretch), ``model_gain`` (the real-number model, whose S/H takes the held value at PH2S
   with the memory that the core bench measures, against the transistor gain bench at the same
   corner). Latest: gain rows as in R1; at 250 kHz (stretch) gain_pos -1.24 / -1.12 / -1.44 %,
   gain_neg -1.28 / -1.13 / -1.50 %; model_gain -0.076 / -0.095 / -0.115 % (limit +-2 %): met.

R4. Mid-rail switches are dead at the slow corner
   Fix: not the plan's boosted switches: transmission gates sized for each switch's window, as
   finding F6 has it, and the CDS auto-zero switch widened to 3 um. Test: the own row
   ``switch_settling`` (``tb/switches.sp``: R_on of every mid-rail switch at its node voltage
   times the capacitance it settles, against its phase's high time; the least number of time
   constants, 0.1 % needs 6.9) and its 250 kHz stretch row; the gain, nonlinearity and residual
   rows at the slow corner. Latest: switch_settling 129.3 / 17.9 / 375.1 time constants (typ /
   slow / fast), 79.3 / 10.4 / 245.8 at 250 kHz (schematic; the CMFB's switches settle
   2 pF, through 3 um since the auto-zero moved, F8): met; slow-corner gain -1.12 /
   -1.12 %, nonlinearity 0.018 % FS, residuals
   1.10 and -1.11 mV: met.

R5. The logic judged each code on the first sample
   Fix: ``rtl/rocap_cal.sv`` is clocked by PH1, after STB has resolved; two periods a decision.
   Test: ``residual_p230``, ``residual_m170``, ``cal_periods``, ``logic_bench`` (the path
   bench, tests/logic/rocap_cal_tb.sv, and rocap_cal around the real-number model with its
   held-value memory, model/rocap_model_tb.sv, over every C1 - C2 in -310..+310 fF at
   comparator offsets 0 and +-5.25 mV), and the planted fault ``judge_first_sample`` (the R5
   slip itself, which logic_bench must catch). Latest:
   residual_p230 0.85 / 1.10 / 1.07 mV, residual_m170 -1.89 / -1.11 / -1.70 mV (typ / slow /
   fast), 13 periods to done in every run (limit 32); at 250 kHz 0.89 / 1.12 / -0.32 and
   -1.85 / -1.09 / -1.57 mV, 13 periods; logic_bench 0 failures (1803 path cases, 3 x 621
   model cases): met. The fault judge_first_sample, applied by hand to a copy: the path bench reports
   30 failures (codes a step or more off the ideal), so logic_bench fails; the bench around the
   model reports none, since a code a step or two off still leaves the residual inside the
   specification's +-12 mV (it judges the residual, the path bench the code). The model's own
   calibration at each corner's parameters (row ``model_cal``): 0 failures of 621 at typ, slow
   and fast (runs/model.txt, with the trim weights under method=trap, F13: residuals within
   -2.34..+0.87 mV at typ; at fast +310 fF is out of the trim's range of 283 fF).

R6. The loop benches had no valid operating point
   Fix: ``tb/frozen.spice``: bench-only 1 GH inductors give the floating nodes their phase-1 DC
   point; Middlebrook probes; ``tb/loop.sp`` prints the summing nodes and gives no margin
   outside VCMI +- 20 mV. Test: ``ota_pm``, ``cmfb_pm``, ``noise``. Latest (core and feedback
   block extracted, F7): ota_pm 88.4 / 91.8 / 88.5 deg, cmfb_pm 88.6 / 92.2 / 88.7 deg (typ / slow /
   fast), the summing-node check passed at every corner; noise estimate 18.03 / 16.80 / 19.56 uV (the
   reset sample as V(A) - V(OUT), F8; 18.16 / 16.93 / 19.70 uV on nodes A alone in the CI run of
   9c88d6c): met.

R7. The phase-1 reset loop was never checked
   Fix: 20 um reset transmission gates sized with the OTA for the 11 pF on MASS. Test:
   ``ota_pm_reset`` at every corner. Latest: 88.8 / 94.2 / 88.6 deg, core extracted (limit 45):
   met. The first cut's 104.7 / 95.0 / 109.7 deg had every phase-1 level at 0 V (F7).

R8. The calibration residual budget was miscounted
   Fix: comparator sigma(offset) held to the plan's 2.5 mV: the input pair and the latch NMOS
   of ``spice/cmp.spice`` doubled in width, and the comparator drawn with its input pair and
   latch symmetric and cross-coupled (``layout/cmp.tcl``), simulated extracted. Test: the own
   row ``cmp_offset`` (``tb/cmpoff.sp``, the drawn comparator as extracted, inputs through 3 kohm
   and 60 fF; mean +- 3 sigma over 30 mismatch samples within +-7.5 mV, at typ), the residual
   rows, and the residual over 30 mismatch seeds. Latest: cmp_offset mean +- 3 sigma
   -3.01..+3.36 mV at typ: met (-5.14..+5.41 mV on the schematic in the CI run of
   9c88d6c, sigma 1.76 mV; the extracted comparator's smaller spread, sigma 1.05 mV in
   runs/cmpoff.txt, was not taken apart; slow and fast were run by hand on the schematic only,
   1.41 and 2.26 mV); residuals as in R5; the residual over 30 mismatch samples at slow, C1 - C2
   = +230 fF (``make mc-cal``, runs/mc_cal.txt of a14501a, before the auto-zero moved and the
   blocks were drawn; not rerun since): 30 of 30 samples completed, mean +- 3 sigma
   -1.53..+3.12 mV (limit +-12 mV).

Review of the first landing (F1-F6)
-----------------------------------

F1. Gain fails at ff, 85 C, 1.08 V (PMOS cascode headroom)
   Fix: ``spice/ota.spice``: weak-inversion top sources and cascodes, and a self-cascode
   cascode bias (MB8 under the diode MB5) that puts the fold node 108 / 131 / 149 mV below VDD
   at ss / tt / ff, tracking the top sources' saturation voltage. Test: the own rows
   ``gain_pos_108`` and ``gain_neg_108`` (VDD = 1.08 V at every corner), ``nonlinearity``, and
   the OTA's block bench (``runs/ota.txt``, schematic). Latest: gain_pos_108 -1.31 / -1.12 / -1.57
   %, gain_neg_108 -1.32 / -1.12 / -1.59 %; nonlinearity 0.035 / 0.018 / 0.119 % FS (typ / slow /
   fast at 1.08 V, limit 0.5): met; loop gain at
   1 kHz, fast, 1.08 V: 630 (was 17). Short of the plan: the OTA's gain at OUTP = 0.79 V, ff,
   85 C, 1.08 V is 59.8 dB against 66 dB (doc/failures.md).

F2. The linearity bench read its first level before settling
   Fix: ``tb/linearity.sp``: 10 periods after VDD is valid, 10 periods a level, and a tenth
   level that returns to the first; ``post.tcl linearity`` gives no nonlinearity and fails the
   run when the return misses the first level by more than 0.1 % FS. Test: the tcltest cases
   ``post-linearity``, ``post-linearity-rev`` (settled, known answers),
   ``post-linearity-unsettled`` (a first level 0.4 mV off fails), ``post-linearity-no-return``,
   ``post-linearity-wrong-return``; the nonlinearity row. Latest: cases pass; the return repeats
   the first level in every run (repeat_pct within 0.1 % FS, else no figure).

F3. CDS sampled before the Cf reset opened
   Fix: the auto-zero reset on its own phase PHAZ (``spice/phases.spice``, ``spice/cds.spice``),
   which falls after PH1 and before PH2 (PH2 waits for PHAZ); since F8 PHAZ falls at the end of
   phase 1, one delay unit after CLK falls, about 4 us after the Cf reset opens. Test:
   ``tb/blocks/phases_tb.sp`` (the PH1 -> PHAZ and PHAZ -> PH2 gaps), the noise bench, which
   takes the reset sample in the auto-zero state (PH1 open, PHAZ closed) as V(A) - V(OUT), and
   the gain and offset rows. Latest: the Cf reset settles for 3.93 / 3.94 / 3.98 us before PHAZ
   falls (slow / typ / fast, F8); noise 18.03 / 16.80 / 19.56 uV (estimate); offset mean +- 3 sigma
   -3.09..+2.19 mV at slow.

F4. Slow-corner stops were Newton divergence at latch decisions
   Fix: bench-only breakpoints (``tb/steps.spice``, generated by ``tb/steps.tcl``); in the first
   cut every 2 ns through 140 ns after CLK falls and 120 ns after it rises, every 4 ns over
   0.9-1.3 us after it falls (PH2S), every 5 ns through the supply ramp; since F10 every 2 ns
   only through the 120 ns after CLK rises (the StrongARM), every 8 ns through 140 ns after it
   falls, every 16 ns over 0.7-1.3 us (PH2S at every corner and supply); since the second round of doc/benches.md every
   10 ns through the 2 us supply ramp (the clock held through it) and every 20 ns over the 2 us
   after it, the periodic source 0.25 ns late, clear of the clock's corners, and the PH2S window
   every 8 ns; since F8 every 8 ns over 0.8-1.3 us after CLK rises (the Cf reset's early end);
   since the comparator was drawn every 1 ns over 10-30 ns after CLK rises (main at fast stopped
   there in the CI run of 3563590); and every 2 ns over 18-64 ns after CLK falls, where PHAZ
   falls and PH2 steps the electrodes (gain_pos_env at fast stopped there in the CI run of
   8845800). Test: every
   transient row at every corner completes; make mc-cal and make cal-sweep (F16) over samples
   and imbalances. Latest: in the clean-clone CI run of c842715 every whole-IP transient at every corner
   ran to its end (12 cal, 12 gain, 3 linearity, 3 main, 30 offset and 3 supply runs, and the
   planted faults' 6 supply runs), as did every case of make cal-sweep at 1e-4 (runs/cal_sweep.txt, of
   d835aaf); make sensor-sweep (runs/sensor_sweep.txt of f0f67c3) had one of its 48 gain runs
   stop (doc/failures.md). Trials that stopped, each kept in doc/failures.md: every 6 ns
   after CLK rose (offset, slow); no ramp window (every offset sample and linearity at slow, in
   the ramp; two cal runs later); the rise window cut to 60 ns (offset sample 20 with 1 ohm);
   the periodic source on the clock's corners (4 of 30 cal samples, exactly at CLK's fall); the
   PH2S window every 16 ns at reltol 1e-4 (cal at typ, -170 fF); no window through the Cf
   reset's early end (core bench at typ); every 2 ns through the StrongARM with the drawn
   comparator (main at fast); every 8 ns through PH2's rise (gain_pos_env at fast); the plan's
   1 ohm supply (F12).

F5. A truncated last line that still parsed passed post.tcl
   Fix: ``scripts/measure.tcl`` requires wrdata's field format (the same digit and field count
   on every row) and the final newline. Test: tcltest cases ``read_data-truncated-short``,
   ``read_data-no-newline``, ``post-truncated``, ``post-no-newline``. Latest: pass (258 passed, 0 failed).

F6. Boosted switches are not needed at 100 kHz
   Fix: R4 closed by a printed settling figure, and the CDS auto-zero switch widened from 1 to
   3 um (184 kohm into 4.4 pF gave 6.2 time constants at slow, 2.5 at 250 kHz). Test: rows
   ``switch_settling`` and ``switch_settling_250k`` (stretch). Latest: switch_settling
   129.3 / 17.9 / 375.1 time constants (typ / slow / fast), 79.3 / 10.4 / 245.8 at
   250 kHz: met (the least now the CMFB's phase-1 switches on 2 pF within PH1E's 1 us, F8).

Review of the second landing (F7-F13)
-------------------------------------

F7. The loop and noise benches never saw the drawn core
   Fix: ``tb/frozen.spice`` instantiates ``core`` as ``spice/rocap.spice`` does, so signoff
   simulates its extraction (the bench entries name ``cell = ["core"]``, so a deck without it is
   refused); only the wire loads between blocks stay estimated; the 1 GH path to CMC and the
   noiseless probes of nodes A reach inner nodes by name. Every charge-amplifier loop is broken at
   the core's ports INP, INN: differential and reset in antiphase, common mode in phase (which
   also cuts the input pair's common-mode path that the former break at CMC left closed).
   Test: ``loop`` and ``noise`` at every corner, extracted and with ``--schematic``. Latest
   (``signoff sim signoff/rocap.toml loop`` and ``noise``, 2026-12-24; typ / slow / fast):
   extracted, ota_pm 88.2 / 91.9 / 88.0 deg, cmfb_pm 100.4 / 100.9 / 101.6 deg, ota_pm_reset
   88.4 / 92.6 / 88.2 deg, noise 18.2 / 16.9 / 20.2 uV; schematic, 89.0 / 93.5 / 88.6, 90.3 /
   92.4 / 90.4, 89.4 / 94.3 / 89.1 deg, 18.9 / 17.7 / 20.9 uV: met. The former ota_pm_reset
   (104.7 / 95.0 / 109.7 deg) had every phase level at 0 V (doc/failures.md). The extraction
   coupled HN to CMC (30 fF) and HP, HN to INN (7 and 2 fF): |T| at 1 kHz fell from 955 to 588
   (differential) and from 132 to 5.5 (common mode) at typ, while the crossovers and margins
   barely moved. Since F23 CMC runs between two VDD wires and the CMFB steers the top sources:
   extracted, ota_pm 88.2 / 91.8 / 88.3 deg, cmfb_pm 88.5 / 92.4 / 88.5 deg, ota_pm_reset
   89.8 / 94.4 / 88.9 deg, the common-mode loop's |T| at 100 Hz 253 / 282 / 207 (CI of
   9c88d6c). With the feedback block drawn too (CI of c842715): ota_pm 88.4 / 91.8 / 88.5 deg,
   cmfb_pm 88.6 / 92.2 / 88.7 deg, ota_pm_reset 88.8 / 94.2 / 88.6 deg, cm_loop_gain
   248 / 276 / 203, noise 18.03 / 16.80 / 19.56 uV (the reset sample as V(A) - V(OUT), F8).

F8. The auto-zero opens before the amplifier has settled
   Fix at 100 kHz: the Cf reset ends early in phase 1, about 1 us after PH1 rises, on a second
   current-starved ramp mirrored from IB (it tracks the bias as the OTA's settling does), PH1E
   one delay unit before it, and PHAZ is the whole of phase 1, falling one unit after CLK falls
   (``spice/phases.spice``): the charge amplifier settles from the reset for 3.93 / 3.94 / 3.98
   us (slow / typ / fast, ``tb/blocks/phases_tb.sp``) before CAZ stores its level, so CDS
   cancels the reset's kT/C and injection, as ``spice/cds.spice`` now says. The CMFB's phase-1
   switches went from 1 to 3 um to settle 2 pF within PH1E's 1 us (``switch_settling``), and
   ``tb/steps.tcl`` has breakpoints through the new edge. Test: ``tb/core.sp`` prints
   az_settle_pct (a +-50 fC differential charge on the summing nodes as the reset opens; the
   step it leaves at the OTA outputs, changed over the last 0.5 us before PHAZ falls, in % of
   the step: an upper bound of the step still to come for any time constant up to 0.72 us);
   own rows of ``signoff/core.toml``: ``az_settle`` (Cf = 4 pF, period 9) and ``az_settle_1p``
   (Cf = 1 pF, period 20, the same run), within +-0.1 % at every corner. Latest: az_settle
   0.00002 / 0.00008 / -0.00001 %, az_settle_1p 0.0015 / 0.0215 / 0.0013 % (typ / slow / fast): met. The noise
   estimate now takes the reset sample as V(A) - V(OUT), what CAZ stores, and counts the reset's
   kT/C at the az_settle bound (``tb/noise.sp``): noise 18.03 / 16.80 / 19.56 uV, against 18.16 / 16.93 /
   19.70 uV with the reset sample on nodes A alone (the CI run of 9c88d6c, before the auto-zero
   moved). Every row still met (but the stretch row trim_range at fast, F13), the 250 kHz stretch
   rows of the whole IP among them (gain_pos_250k
   -1.24 / -1.12 / -1.44 %, residual_p230_250k 0.89 / 1.12 / -0.32 mV).
   Not done at 250 kHz: phase 1 is 2 us there, and the reset's 1 us leaves the charge amplifier
   0.93-0.98 us: the core bench reads az_settle_pct 4.4 / 10.5 / 1.4 % at 4 pF and 22.3 / 24.3 /
   13.7 % at 1 pF (``make az-250k``, runs/az_settle_250k.txt, not in CI), so at 250 kHz CAZ still
   stores part of the reset's kT/C and injection: signoff/pending (``auto-zero-250k``).

F9. The switch bench loaded the Cf reset without the sensor
   Fix: ``tb/switches.sp`` puts on INN what MASS carries in the IP: the sensor's C1 and C2
   (5 pF each to electrodes at their phase-1 levels, ac ground) and its 1 pF pad
   (``tb/sensor.spice``), the trim array with every unit off, and the wire estimate between the
   blocks (30 fF since the feedback block and trim array were drawn); C(INN) at Cf = 4 pF is
   15.63 / 16.05 / 15.21 pF (was 4.04 / 4.43 / 3.64). Test: rows ``switch_settling`` and
   ``switch_settling_250k``. Latest (typ / slow / fast, schematic): the Cf reset gets
   265 / 50 / 781 time constants at either clock, since F8 ends it about 1 us
   into phase 1 at both (997 / 245 / 3392 at 100 kHz before);
   switch_settling, the least of every switch, 129.3 / 17.9 / 375.1 and
   79.3 / 10.4 / 245.8 (the CMFB's refresh to VCMI on 2 pF within PH1E): met.

F10. CI took 99-135 minutes and about 800 core-minutes
   Fix (doc/benches.md, "Shortened benches"): the transient benches read the filter's input,
   BOP - BON, whose mean over whole periods equals that of OUTP - OUTN once settled (the
   filter's DC gain, gdc of the model bench's lpf block bench, is 1), so a level needs the CDS
   memory's 4 periods and one read (6 periods a level, its data beginning 100 ns after the
   step), not the filter's 10-25; main prints main_cf2's figure from
   the same run (CF1 CF0 moved to 01 after the 4 pF levels); xtrtol = 7 in the benches with the
   logic; reltol 1e-3 in the linearity, cal and offset benches (gain and main keep 1e-4: at 1e-3
   the gain at fast read 0.24 % off); breakpoints every 2 ns only where the StrongARM decides; the planted
   fault sh_wrong_phase aimed at gain_pos; signoff/core.toml run in signoff/rocap.toml's fault tail,
   which leaves most cores idle. Test:
   the wall time and core-minutes that .ci/run prints, and each shortened bench against the
   first cut's figures at every corner (doc/benches.md). Since the third landing the benches
   were re-set again (design review F14-F18, doc/benches.md's second round) and CI counts CPU
   time, not core-minutes (F17). The runs of 9c88d6c (2026-12-25, 8 cores): 35 min 52 s, 246.3
   CPU-minutes as bash counts every process (F17), both configurations SIGNOFF PASS, within 45
   minutes and 300 CPU-minutes, not the aim of 30 and 200 after three recorded attempts
   (doc/benches.md); of 61ef6b9 (the auto-zero moved, F8): 41 min 1 s and 295.7 CPU-minutes.
   On 2026-12-26, the clean-clone CI runs of f4cf5d8 and 17533ab (8 cores, every configuration
   SIGNOFF PASS; circuits and benches as at c842715): 39 min 52 s and 302.3 CPU-minutes, 42 min
   6 s and 319.6 CPU-minutes, within 45 minutes, past 300; those of 5573950 and be12812 (the
   same benches, two tap columns more in the feedback block's layout, every configuration SIGNOFF
   PASS): 59 min 13 s and 444.9 CPU-minutes, 64 min 43 s and 492.7 CPU-minutes, past both, their
   long benches running 1.35-1.7 times as long. Before them, the clean-clone CI run of c842715 (2026-12-25,
   8 cores, every configuration SIGNOFF PASS): 93 min 30 s and 714.3 CPU-minutes, on a machine whose cores, eight runs at
   once as CI runs them, are 2.3-2.8 times as slow: 9c88d6c's circuit (commit ae8e27e), its gain bench at typ, took 517 s there
   beside the CI run of 8845800, against 187-220 s for the gain runs of 9c88d6c's CI. So the
   figures are past 45 minutes and 300 CPU-minutes on this machine, and how far this design is
   from 9c88d6c's 246.3 on the machine of that run is an estimate: 714.3 / 2.3-2.8 = 255-310
   (with two runs at once the factor was 1.5-1.8: 340 s below).
   signoff/pending (``ci-time``). What the auto-zero and the drawn blocks added, on that machine,
   one gain run at typ, runs side by side after the CI run: 9c88d6c's circuit 340 s
   (28,152 time points) against 439 s (37,409) for this design with the feedback block,
   trim array and comparator from their schematics: +29 % for the auto-zero at the end of
   phase 1 with the breakpoint windows added since (the Cf reset's early end, the StrongARM every
   1 ns, PH2's rise every 2 ns), 33 % more time points (the reset's early end is a second
   settling of the charge amplifier in every period); and five runs side by side, this design
   with none of the three extracted 479 s, the feedback block alone 487 s (+1.7 %), the trim
   array alone 497 s (+3.8 %), the comparator alone 491 s (+2.5 %), all three 503 s (+5.0 %;
   about 680 more parasitic capacitors, the time points within 1.5 %), on every whole-IP run. Each block's own configuration costs about a minute
   beside the faults (DRC about 30-40 s, LVS and extraction a few seconds, its row's runs 0.2,
   0.7 and 1.5 minutes for feedback, trim and cmp), and every whole-IP
   run and planted fault extracts the four drawn blocks first (seconds); the comparator as
   extracted, with 60 fF on its inputs, made the 30 cmpoff runs 17.1 minutes. Taken out in the same work: the
   core bench's three runs a corner made one, the planted fault sh_wrong_phase moved from the
   gain bench to the supply bench, the offset bench at reltol 1e-3, the 250 kHz auto-zero case
   out of CI (``make az-250k``). doc/benches.md gives each bench's time.

F11. The project did not stand alone
   Fix: block budgets in ``doc/budgets.md`` (the architecture's Blocks table), which ``make
   crossings`` checks before any run; no committed file names a machine path or the folder
   beside the project; ``scripts/datasheet.tcl`` names each run by its folder in the project
   that ran it and by the commit in ``build/signoff/commit.txt`` (written by ``make check``
   before its sign-off runs; missing, it fails), and writes the README's results section from
   the same runs; ``.ci/run`` installs every Debian package that the project calls. Test:
   ``tests/datasheet.test`` (commit-*, run-name*, readme-*), a search of the tree for machine
   paths (``grep -rnE '/tmp/|/work/|/root|[.][.]/shared'`` finds none outside .ci/run's and
   mk/layout.mk's tool locations, each a default that the environment overrides), ``make
   datasheet`` on the CI run. Latest: the tcltest cases pass (258 passed, 0 failed); the search finds only its own text here; doc/datasheet.md and the README's results section written from the clean-clone CI run of c842715, named by that commit.

F12. The benches' supply is ideal
   Open, restated from the runs of 2026-12-24/25: the four cases that had stopped with the plan's
   1 ohm ran to their ends from the present decks (F15), so the 1 ohm went into every bench
   (f9e6c0c); the whole sign-off run in CI on a clean clone then stopped 5 of its first 59 runs
   with "timestep too small", each 1.06-1.19 us after CLK fell, as PH2S closes the
   sample-and-hold: cal at 250 kHz at slow (-170 and +230 fF) and at typ (-170 fF), gain at
   250 kHz at slow (node vdd), main at typ (241.06 us). The benches keep the ideal supply
   (b7e2655); no smaller case shows ngspice at fault, so the reason is not a 'tool:' one
   (doc/failures.md). signoff/pending (``bench-supply-impedance``). The causes found on the
   way, each fixed for the ideal supply too: no breakpoints through the ramp and the bias's
   start-up, the rise window cut short, and the periodic breakpoint source's corners a rounding
   error from the clock's (a step of 1.25e-19 s); and since those stops, the PH2S window every
   8 ns, not 16 (a stop with the ideal supply in the same place), which has not been tried with
   the 1 ohm yet.

F13. The trim array covers about +-303 fF at typ and +-275 fF at fast
   Found: the 2.1 % short 16-unit bit of the model's weights was the model's trim bench, not the
   array: ``meas integ`` of the supply current under method=gear fell 0.4-2.7 % short of the
   charge moved, the more the larger the bit; under method=trap the same transient reads the
   charge of the units (doc/failures.md). Fix: ``tb/model/trim.sp`` under method=trap, and the
   model's weights from it (``make model``, runs/model.txt: 10.07, 20.23, 40.35, 80.37, 160.54 fF
   at typ, 311.6 fF in all; 339.6 at slow, 283.2 at fast). The array is drawn
   (``layout/trim.tcl``): 31 units of 2.465 um, the five bits' units interleaved about the
   array's centre with a ring of dummy units, the sign multiplexer and drivers beside it; DRC 0,
   LVS match, and every whole-IP bench simulates it extracted. Test: ``signoff run
   signoff/trim.toml``: the own row ``trim_dnl`` (C into MASS at every code 0..31, extracted, by
   ac: the worst step against one LSB, C(31)/31, within 0.1 LSB) and the stretch row
   ``trim_range`` (C(31) at least 310 fF at every corner); the datasheet's section "Trim range"
   gives each corner's range. Latest: trim_dnl 0.034 / 0.031 / 0.038 LSB (typ / slow / fast): met,
   the units track each other; trim_range 311.4 / 339.7 / 283.1 fF: met at typ and slow, not at
   fast. Each step is 10 fF of C1 - C2 at typ and scales with cap_cmim as Cf does (the plan), and
   the fast corner takes about 9 % off every unit, so with five magnitude bits no unit size gives
   +-310 fF at fast and 10 fF at typ: signoff/pending (``trim-range``). The residual rows hold at
   +230 and -170 fF at every corner (R5).

Review of the third landing (F14-F18)
-------------------------------------

F14. No row read the output pins
   Fix: the supply bench (``tb/supply.sp``, 9 periods at Cf = 4 pF, dC = +100 fF held from
   power-up) also averages V(OUTP) - V(OUTN) at the pins and the filter's input BOP - BON over
   the same two whole periods, 7 to 9, and the own row ``pins`` holds 100 * (ratio - 1) within
   +-0.2 %, the architecture's gain budget for the buffers and filter together: the filter has
   no DC path but its own, so once settled the two means are equal, and a first-order lag
   moves the output's mean by tau/T of its change over the window (at slow, reltol 1e-4, this
   bench run 14 periods: -0.055 % over period 7, +0.000 % over period 8, within +-0.01 % over
   each period after). The gain rows give BOP - BON's own sign and gain, so the pins carry
   both. The planted fault ``lpf_outputs_swapped`` (``tests/faults/lpf_outputs_swapped.patch``:
   ``xlpf VSS bop bon OUTN OUTP lpf`` in ``spice/rocap.spice``) is aimed at ``spec:pins``.
   Test: row ``pins`` at every corner; the fault. Since the auto-zero moved the bench runs 11
   periods and reads periods 9 to 11 (the filter's output still lagged over 7 to 9 at slow:
   doc/failures.md), and the own row ``pins_level`` holds the pins' level against 2*dC*Vp/Cf
   within +-10 % (the planted fault ``sh_wrong_phase`` is aimed at it). Latest: pins
   0.002 / -0.016 / -0.006 % (typ / slow / fast, limit +-0.2 %), pins_level -2.83 / -2.48 / -3.68 %: met;
   ``lpf_outputs_swapped`` caught by spec:pins and ``sh_wrong_phase`` by spec:pins_level at the
   three corners.

F15. The 1 ohm supply's pending reason rested on decks that no longer ran
   Run: ``make supply-ohm`` (``mk/ohm.mk``) copies the project, puts 1 ohm between the supply's
   source and VDD in the copy's ``tb/refs.spice`` and reruns the four cases that had stopped,
   from the present decks; record ``runs/supply_ohm.txt``. Latest: on the decks of ca21818 (commit
   87fd9f3, runs/supply_ohm.txt), main at slow, gain at 250 kHz at typ and offset samples 1-20
   at slow ran to their ends, and linearity at fast stopped at 280 us, exactly at CLK's fall
   ("timestep too small", node vcmi, the step 1.25e-19 s), the signature that 4 of 30 samples
   of make mc-cal showed on the same decks; with the breakpoint source 0.25 ns late (fca8ffa;
   commit 5a63fbb, runs/supply_ohm.txt) all four ran to their ends: main -1.1215 % and main_cf2
   -1.2115 % at slow (ideal supply, CI of 1a62658: -1.121, -1.211 %), nonlinearity 0.2380 % FS
   at fast (ideal supply, the deck of d835aaf at 1e-4: 0.2357 % FS), gain_pos_250k -1.508 % and gain_neg_250k
   -1.401 % at typ, offset over 20 samples -2.64..+3.12 mV (mean +- 3 sigma), every figure of the
   schematic with the core extracted. The 1 ohm then went into every bench, and the whole
   sign-off run stopped 5 of its first 59 runs at PH2S (F12): the pending row
   ``bench-supply-impedance`` stays, its reason restated from that run.

F16. The calibration bench's reltol 1e-3 was checked on nominal runs only
   Fix: ``tb/cal.sp`` back at reltol 1e-4 (its deck parameter ``rtol``), after ``make
   cal-sweep`` at 1e-3 stopped 2 of 18 runs and read every fast-corner residual 0.24-0.35 mV
   high (doc/failures.md). Test: ``make cal-sweep`` (``runs/cal_sweep.txt``: slow and fast,
   C1 - C2 = -310, -230, -170, -90, 0, +90, +170, +230, +310 fF, each at 1e-4 and at 1e-3, every
   case that moves by more than 0.1 mV or stops named) and ``make mc-cal``
   (``runs/mc_cal.txt``: the nominal and 30 mismatch samples at slow, +230 fF, at 1e-4), both
   made by ``scripts/calrecord.tcl`` from the run folders, not in CI. Latest: ``make cal-sweep`` at d835aaf (2026-12-24,
   runs/cal_sweep.txt): at 1e-4 every one of the 18 cases ran to its end in 13 periods, the
   residuals -1.70..+0.84 mV at slow and -3.61..+6.08 mV at fast (limit +-12 mV; +310 fF at fast
   is past the trim's reach there, F13); at 1e-3 slow -170 fF and fast -230 fF stopped ("timestep
   too small", 23 ns after CLK rose and 59 ns after it fell) and all 8 other fast cases moved by
   0.21-0.34 mV, each named in the record. Not rerun since on the shipped bench, which differs
   from d835aaf's by the breakpoint source's 0.25 ns delay and the 8 ns PH2S window (the CI run
   of a14501a ran its 12 cal cases with them, make mc-cal its 31). make mc-cal: runs/mc_cal.txt of a14501a (make mc-cal, 2026-12-25, after the CI run): 31 cases, 31 runs, all at 1e-4 (the bench's own): 31 completed, 0 stopped, 0 failed in post.tcl; periods of completed runs: 13 in 31 runs; 30 of 30 samples completed (the nominal not among them): mean +0.7924 mV, sigma 0.7745 mV (n - 1), mean +- 3 sigma -1.5311..+3.1159 mV, min -0.7634 mV, max +2.8342 mV (limit +-12 mV); the record before it, of 7f42f48 (before the breakpoint source's delay), had 4 of 30 samples stopped exactly at CLK's fall

F17. The core-minutes that CI printed were the wall time of four tools, read by a parser
   Fix: ``.ci/run`` prints at its end, pass or fail, the CPU time of every process it started,
   from bash's own accounting of its children (``times``: user and system, in CPU-minutes),
   with the five longest runs still named by their logs; ``scripts/simtime.tcl`` and its tests
   are gone. Test: the figure printed at the end of ``.ci/run``. Latest: the clean-clone CI run
   of c842715 printed "CI CPU time of every process started (bash times): user 712.2 + system 2.1 = 714.3 CPU-minutes", which the shell's own ``time`` of the run gave too
   (user 712.2 min, system 2.1 min), and its five longest runs. The run before
   it, of 255600b, printed 0.0: ``times`` was read in a command substitution, a subshell with no
   children of its own; a14501a reads it in .ci/run's own shell (doc/failures.md).

F18. The calibration bench failed a search that the row allows
   Not fixed in the bench, said plainly: ``tb/cal.sp`` ends 21 periods after RST_N's release
   and ``scripts/post.tcl`` reads the residual over the whole periods from DONE + 4 to the end,
   at least 2 of them, so the bench reads a residual only for a search that ends within 15
   periods of the release; a search of 16 to 32 periods, which the row ``cal_periods`` allows,
   fails the residual rows unread. The search takes 13 periods at every corner and imbalance
   simulated (runs/cal_sweep.txt, 13 periods in every completed run). The span stays 21 periods for CI's time (32 + 6 periods would add about
   17 periods to each of the 12 cal runs, about 40 CPU-minutes at reltol 1e-4). Said in
   ``tb/cal.sp``'s header and in signoff/pending (``cal-span``).

Review of the second-axis plan (F19-F22) and the realistic sensor (F23)
-----------------------------------------------------------------------

F19-F22. The shared bias's outputs, the excitation pins per axis, the logic's reset release, the
second axis's CI budget
   Open: F19, F20 and F22 belong to the second axis (``rocap2``), which is not built yet. F21
   (an asynchronous reset released within the flops' removal window can leave ``rtl/rocap_cal.sv``
   in a state that never reaches done) holds for the one-axis logic today; its fix (a reset
   synchroniser on PH1, no state from which the engine never finishes, with a logic-bench case
   for each) is not made yet: signoff/pending (``reset-release``). None of the four has a test
   yet. The datasheet's pins section and the README's Reset item give the release window that
   ``flow/rocap_cal.sdc`` times, and the stall outside it.

F23. The gain depends on the sensor's parasitics through a weak common-mode loop
   Fix: a sensor envelope, stated in the datasheet and in ``tb/sensor.spice`` as the deck
   parameters ``rlead`` (0-10 kohm of proof-mass lead), ``cmass`` (0-5 pF more on the proof
   mass) and ``celec`` (0-2 pF more on each electrode), the ideal sensor its nominal point. The
   summing nodes' common-mode loop made strong: the CMFB steers the OTA's PMOS top sources
   (about ten times the bottom sources' transconductance; ``spice/ota.spice``), its sense and
   refresh capacitors are 2 pF (``spice/cmfb.spice``), and in the layout CMC runs between two
   VDD wires (``layout/place.tcl``), where it had run beside HN with 30 fF, which closed a second
   common-mode loop inside the cell (doc/failures.md). The lead resistance's cost was a
   settling error of the first cut's slow common-mode loop (doc/failures.md). Test: the own
   rows ``cm_loop_gain`` (``tb/loop.sp``: |T| of the common-mode loop at 100 Hz, at least 100)
   and ``gain_imbalance`` (the charge amplifier's gain change per picofarad more on MASS, a
   test charge at 100 Hz, within +-0.02 % a pF), ``gain_pos_env`` and ``gain_neg_env`` (the gain
   rows at the envelope's far corner), all at every corner; ``make sensor-sweep``
   (``runs/sensor_sweep.txt``, not in CI: the gain bench at every one of the envelope's eight
   corners, at every process corner and at 100 and 250 kHz, which names the worst).
   Latest: cm_loop_gain 248 / 276 / 203 (limit 100), gain_imbalance
   -0.0128 / -0.0108 / -0.0158 % a pF (typ / slow / fast; limit +-0.02), gain_pos_env
   -1.36 / -1.19 / -1.63 % and gain_neg_env -1.38 / -1.19 / -1.66 % (against gain_pos
   -1.26 / -1.12 / -1.48 % with the ideal sensor; limit +-3 %): met. ``make sensor-sweep`` (runs/sensor_sweep.txt of f0f67c3, before the
   auto-zero moved and the blocks were drawn; not rerun since): the far corner is the worst point at every corner and at 100 and 250 kHz wherever
   all eight points were read (fast, 250 kHz: gain_neg -1.65 % there); one of the 48 runs, at
   fast and 100 kHz with no lead, 5 pF and 2 pF, stopped with "timestep too small" (listed in
   signoff/pending, doc/failures.md). Rows other than the gain rows are simulated with the
   ideal sensor only: signoff/pending (``sensor-envelope``).
   The first cut's loop read 4.9-6.1 at 1 kHz (tcm_1k, 2026-12-24), and its gain changed by
   -0.053 % a pF at typ and -0.072 % at fast (hand-made ac runs of its loop deck, 2026-12-25).

Second review of the plan
-------------------------

Cases found by reading the plan and the specification, each checked here by the shortest
simulation that shows it. Both held for the plan as written; both are fixed in the design, and
each stays as a row of the project's own configuration (``signoff/rocap.toml``).

1. Calibration could start before the analog path is up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan let the logic decide the trim's sign two periods after reset, with nothing requiring
the bias, the SC CMFB (which gains charge once a period) and the CDS memory to have settled by
then. A wrong first decision is final: every magnitude bit is then rejected and the code stays
at zero, which for +230 fF leaves about 34 mV at Cf = 4 pF against a 12 mV limit. A bench that
holds reset low until everything has settled would never see this.

Fix: the IP requires RST_N low for at least 8 clock periods after VDD is valid with CLK running
(``tb/powerup.spice``). The ``main`` and ``cal`` benches ramp VDD from 0 V with every node at 0 V
and release RST_N after exactly that time, at every corner, so the rows ``main``, ``main_typ``,
``residual_p230``, ``residual_m170`` and ``cal_periods`` carry the case.

2. The Cf code was undefined, and 2 pF was never measured
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two pins select three values from units of 1 + 1 + 2 pF, but the plan gave no code table: a
binary reading (10 = 4 pF) and a unit-enable reading (10 = 3 pF) both fit it, and every row used
only 1 pF or 4 pF, so a fault in the 2 pF setting would ship unseen.

Fix: the code table is fixed in ``spice/feedback.spice``: CF1 CF0 = 00 gives 1 pF, 01 gives
2 pF, 10 and 11 give 4 pF (the spare code maps to a valid value); CALF = 1 forces 1 pF. The own
row ``main_cf2`` reads the ``main`` bench's own run: after power-up, calibration and the 4 pF
levels, CF1 CF0 go to 01 with the code held, and its error is held within +-3 % against 2 pF at
the corner's cap_cmim value. Latest: -1.32 / -1.20 / -1.53 %: met.
