Design review: findings, fixes and the runs that show them
==========================================================

The project's review table: each finding of the design review of the plan (R1-R8) and of the
reviews of the first and second landings (F1-F13), its fix in the design, the test or run that
shows it fixed, and that run's latest result; then the cases of the second review of the plan.
Unless a line says otherwise, figures come from the clean-clone CI run of 1a62658 (2026-12-24:
``signoff run signoff/rocap.toml``, the whole-IP benches with the drawn core simulated as
extracted from its layout and every other block from its schematic, and ``signoff run
signoff/core.toml``, the drawn core alone), as doc/datasheet.md gives them; "schematic" or
"extracted" is said where a figure is quoted. Corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V,
-40 C, res and cap wcs), fast (ff, 1.32 V, 85 C, res and cap bcs). What is not met stands in
``signoff/pending`` with its reason.

Review of the plan (R1-R8)
--------------------------

R1. Gain depends on the mismatch between the two input networks
   Fix: the SC CMFB (``spice/cmfb.spice``) senses the summing nodes and holds them at VCMI, so Cf
   carries the whole charge. Test: rows ``gain_pos``, ``gain_neg``, ``main``, ``main_typ`` at
   every corner, with the 1 pF pad on MASS (``tb/sensor.spice``), and the own rows
   ``gain_pos_108``, ``gain_neg_108`` at 1.08 V. Latest: gain_pos -1.28 / -1.12 / -1.55 %,
   gain_neg -1.29 / -1.12 / -1.57 % (typ / slow / fast), main -1.28 / -1.12 / -1.56 %, main_cf2
   -1.42 / -1.21 / -1.79 %: met. The own rows at 1.08 V: gain_pos_108 -1.33 / -1.12 / -1.67 %,
   gain_neg_108 -1.34 / -1.12 / -1.67 %: met. About 1 % of each error is the drawn core's wiring on the CDS nodes A (core bench:
   -0.1 % on the schematic, -1.1 to -1.5 % extracted).

R2. The output sign was inverted
   Fix: E1 = VEXH outside phase 2 (``spice/drive.spice``); trim units with T5 = 1 step like E2;
   CMPO = 1 for OUTP > OUTN; the logic keeps a bit while CMPO = T5. Test: ``gain_pos`` (a
   swapped sign reads -200 %), tcltest cases ``gain_error-swapped``, ``span_error-swapped`` and
   ``post-gain-swapped`` (``tests/measure.test``), ``residual_p230``, ``residual_m170``.
   Latest: sign correct at every corner (gain_pos -1.1 to -1.6 %, not -200 %); the swapped-sign
   cases pass (``make test``: 199 passed, 0 failed); residuals below 1.5 mV (R5).

R3. The sample-and-hold was transparent for the whole of phase 2
   Fix: the S/H closes on PH2S, which ``spice/phases.spice`` raises about 1 us after PH2 from a
   bias-starved ramp. Test: gain rows at every corner, ``gain_pos_250k``, ``gain_neg_250k``
   (stretch), ``model_gain`` (the real-number model, whose S/H takes the held value at PH2S
   with the memory that the core bench measures, against the transistor gain bench at the same
   corner). Latest: gain rows as in R1; at 250 kHz (stretch) gain_pos -1.46 / -1.10 / -1.87 %,
   gain_neg -1.45 / -1.14 / -1.92 %; model_gain -0.059 / -0.086 / -0.033 % (limit +-2 %): met.

R4. Mid-rail switches are dead at the slow corner
   Fix: not the plan's boosted switches: transmission gates sized for each switch's window, as
   finding F6 has it, and the CDS auto-zero switch widened to 3 um. Test: the own row
   ``switch_settling`` (``tb/switches.sp``: R_on of every mid-rail switch at its node voltage
   times the capacitance it settles, against its phase's high time; the least number of time
   constants, 0.1 % needs 6.9) and its 250 kHz stretch row; the gain, nonlinearity and residual
   rows at the slow corner. Latest: switch_settling 859 / 29.0 / 2581 time constants (typ / slow / fast), 261 / 10.1 / 861
   at 250 kHz (schematic): met; slow-corner gain -1.12 / -1.12 %, nonlinearity
   0.013 % FS, residuals 0.06 and -0.66 mV: met.

R5. The logic judged each code on the first sample
   Fix: ``rtl/rocap_cal.sv`` is clocked by PH1, after STB has resolved; two periods a decision.
   Test: ``residual_p230``, ``residual_m170``, ``cal_periods``, ``logic_bench`` (the path
   bench, tests/logic/rocap_cal_tb.sv, and rocap_cal around the real-number model with its
   held-value memory, model/rocap_model_tb.sv, over every C1 - C2 in -310..+310 fF at
   comparator offsets 0 and +-5.25 mV), and the planted fault ``judge_first_sample`` (the R5
   slip itself, which logic_bench must catch). Latest:
   residual_p230 0.44 / 0.06 / 0.38 mV, residual_m170 -1.01 / -0.66 / -1.41 mV (typ / slow /
   fast), 13 periods to done in every run (limit 32); at 250 kHz 0.41 / 0.05 / 0.17 and -1.04 /
   -0.66 / -0.14 mV, 13 periods; logic_bench 0 failures (1803 path cases, 3 x 621 model
   cases): met. The fault judge_first_sample, applied by hand to a copy: the path bench reports
   30 failures (codes a step or more off the ideal), so logic_bench fails; the bench around the
   model reports none, since a code a step or two off still leaves the residual inside the
   specification's +-12 mV (it judges the residual, the path bench the code). The model's own
   calibration at each corner's parameters (row ``model_cal``): 0 failures of 621 at typ, slow
   and fast; largest residuals +1.78 / +1.63 / +6.79 mV, the last at C1 - C2 = +310 fF, where
   the fast corner's 8.9 fF step (cap_cmim) runs out of range (31 steps = 275 fF).

R6. The loop benches had no valid operating point
   Fix: ``tb/frozen.spice``: bench-only 1 GH inductors give the floating nodes their phase-1 DC
   point; Middlebrook probes; ``tb/loop.sp`` prints the summing nodes and gives no margin
   outside VCMI +- 20 mV. Test: ``ota_pm``, ``cmfb_pm``, ``noise``. Latest (core extracted,
   F7): ota_pm 88.2 / 91.9 / 88.0 deg, cmfb_pm 100.4 / 100.9 / 101.6 deg (typ / slow / fast),
   the summing-node check passed at every corner; noise estimate 18.2 / 16.9 / 20.2 uV: met.

R7. The phase-1 reset loop was never checked
   Fix: 20 um reset transmission gates sized with the OTA for the 11 pF on MASS. Test:
   ``ota_pm_reset`` at every corner. Latest: 88.4 / 92.6 / 88.2 deg, core extracted (limit 45):
   met. The first cut's 104.7 / 95.0 / 109.7 deg had every phase-1 level at 0 V (F7).

R8. The calibration residual budget was miscounted
   Fix: comparator sigma(offset) held to the plan's 2.5 mV: the input pair and the latch NMOS
   of ``spice/cmp.spice`` doubled in width. Test: the own row ``cmp_offset`` (``tb/cmpoff.sp``,
   mean +- 3 sigma over 30 mismatch samples within +-7.5 mV, at every corner), the residual
   rows, and the residual over 30 mismatch seeds. Latest: cmp_offset sigma 1.75 mV, mean +- 3 sigma -5.13..+5.40 mV at typ (the row's corner);
   by hand at slow 1.41 mV and at fast 2.26 mV, +7.06 mV (runs/cmpoff.txt): met; residuals as in R5; the
   residual over 30 mismatch seeds at slow, C1 - C2 = +230 fF (``make mc-cal``'s command,
   runs/mc_cal.txt; whole IP, core extracted): -0.76..+2.83 mV, mean 0.79 mV, sigma 0.77 mV
   (mean +- 3 sigma -1.53..+3.11 mV, limit +-12 mV), 13 periods in every sample: met.

Review of the first landing (F1-F6)
-----------------------------------

F1. Gain fails at ff, 85 C, 1.08 V (PMOS cascode headroom)
   Fix: ``spice/ota.spice``: weak-inversion top sources and cascodes, and a self-cascode
   cascode bias (MB8 under the diode MB5) that puts the fold node 108 / 131 / 149 mV below VDD
   at ss / tt / ff, tracking the top sources' saturation voltage. Test: the own rows
   ``gain_pos_108`` and ``gain_neg_108`` (VDD = 1.08 V at every corner), ``nonlinearity``, and
   the OTA's block bench (``runs/ota.txt``, schematic). Latest: gain_pos_108 -1.33 / -1.12 /
   -1.67 %, gain_neg_108 -1.34 / -1.12 / -1.67 %; nonlinearity 0.040 / 0.013 / 0.228 % FS (typ /
   slow / fast at 1.08 V, limit 0.5): met; loop gain at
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
   which falls one delay unit after PH1 and before PH2 (PH2 now waits for PHAZ). Test:
   ``tb/blocks/phases_tb.sp`` (PH1 -> PHAZ and PHAZ -> PH2 gaps), the noise bench, which now
   takes the reset sample in the auto-zero state (PH1 open, PHAZ closed), and the gain and
   offset rows. Latest: PH1 -> PHAZ 19.4 / 24.3 / 16.0 ns, PHAZ -> PH2 40.3 / 50.6 / 33.0 ns
   (typ / slow / fast), every gap at least 13.4 ns at the crossings (runs/crossings.txt); noise
   18.2 / 16.9 / 20.2 uV (estimate); offset mean +- 3 sigma -2.45..+2.75 mV at slow.

F4. Slow-corner stops were Newton divergence at latch decisions
   Fix: bench-only breakpoints (``tb/steps.spice``, generated by ``tb/steps.tcl``); in the first
   cut every 2 ns through 140 ns after CLK falls and 120 ns after it rises, every 4 ns over
   0.9-1.3 us after it falls (PH2S), every 5 ns through the supply ramp; since F10 every 2 ns
   only through the 120 ns after CLK rises (the StrongARM), every 8 ns through 140 ns after it
   falls, every 16 ns over 0.7-1.3 us (PH2S at every corner and supply), every 10 ns through the
   ramp. Test: every transient row at every corner completes. Latest: in the clean-clone CI run of 1a62658 (2026-12-24) every transient run at every corner ran to its end (136 ngspice runs, 30 of 30 offset samples at reltol 1e-4). Trials that
   stopped, each kept in doc/failures.md: every 6 ns after CLK rose (offset, slow); no ramp
   window (every offset sample and linearity at slow, in the ramp; two cal runs later); the
   plan's 1 ohm supply (F12).

F5. A truncated last line that still parsed passed post.tcl
   Fix: ``scripts/measure.tcl`` requires wrdata's field format (the same digit and field count
   on every row) and the final newline. Test: tcltest cases ``read_data-truncated-short``,
   ``read_data-no-newline``, ``post-truncated``, ``post-no-newline``. Latest: pass (199 of 199).

F6. Boosted switches are not needed at 100 kHz
   Fix: R4 closed by a printed settling figure, and the CDS auto-zero switch widened from 1 to
   3 um (184 kohm into 4.4 pF gave 6.2 time constants at slow, 2.5 at 250 kHz). Test: rows
   ``switch_settling`` and ``switch_settling_250k`` (stretch). Latest: switch_settling 859 / 29.0 / 2581 time constants (typ / slow / fast), 261 / 10.1 / 861
   at 250 kHz: met.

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
   couples HN to CMC (30 fF) and HP, HN to INN (7 and 2 fF): |T| at 1 kHz falls from 955 to 588
   (differential) and from 132 to 5.5 (common mode) at typ, while the crossovers and margins
   barely move.

F8. The auto-zero opens before the amplifier has settled
   Open: it belongs to the work that moves the auto-zero (PHAZ falling at the end of phase 1 on
   a bias-tracking delay) and adds az_settle_pct to the core bench; the comments of
   ``spice/phases.spice`` and ``spice/cds.spice`` that claim the reset's kT/C cancels, and the
   noise estimate that counts it as cancelled, stand until then. Listed in signoff/pending
   (``auto-zero-settling``).

F9. The switch bench loaded the Cf reset without the sensor
   Fix: ``tb/switches.sp`` puts on INN what MASS carries in the IP: the sensor's C1 and C2
   (5 pF each to electrodes at their phase-1 levels, ac ground) and its 1 pF pad
   (``tb/sensor.spice``), the trim array with every unit off, and the 50 fF wire estimate;
   C(INN) at Cf = 4 pF is 15.40 / 15.82 / 14.97 pF (was 4.04 / 4.43 / 3.64). Test: rows
   ``switch_settling`` and ``switch_settling_250k``. Latest (``signoff sim signoff/rocap.toml
   switches`` at each corner, 2026-12-24, schematic): n_cf_100k 997 / 245 / 3392, n_cf_250k
   394 / 96.6 / 1344 time constants (typ / slow / fast); min_tau unchanged at 859 / 29.0 / 2581
   and 261 / 10.1 / 861 (the CDS auto-zero switch is the least): met.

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
   first cut's figures at every corner (doc/benches.md). Latest: the clean-clone CI run of 1a62658 (2026-12-24, 8 cores): 42 min 0 s, 285.3 core-minutes, both configurations SIGNOFF PASS: within 45 minutes and 300 core-minutes, not the aim of 30 and 200 (doc/benches.md says what separates them; 2 cores would need about 145 minutes). Every shortened figure within its tolerance of the first cut's at every corner (largest: gain_neg_250k at fast 0.079 %, residual_m170_250k at slow 0.08 mV, nonlinearity at fast 0.011 % FS).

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
   datasheet`` on the CI run. Latest: the tcltest cases pass (199 of 199); the search finds only its own text here; doc/datasheet.md and the README's results section written from the clean-clone CI run of 1a62658, named by that commit.

F12. The benches' supply is ideal
   Open, with its cause: the plan's 1 ohm stopped 4 of about 70 whole-IP runs of the sign-off run
   of 2026-12-23 (reltol 1e-4), and 4 of 6 runs of the present benches tried with it
   (2026-12-24, reltol 1e-3, ramp window in place): offset sample 20 at slow, gain at 250 kHz at
   typ, linearity at fast (node vdd) and main at slow (as the StrongARM decided). The stops come
   back at the same time with ``.option itl4=40`` and with 20 pF on VDD; offset sample 20 runs
   at reltol 1e-4. The transient's step control, not the circuit, fails once the supply is not
   ideal; no smaller case shows ngspice at fault, so the reason is not a 'tool:' one
   (doc/failures.md). The benches keep the ideal supply; signoff/pending
   (``bench-supply-impedance``).

F13. The trim array covers about +-303 fF at typ and +-275 fF at fast
   Open: it belongs to the work that draws the trim array; signoff/pending (``trim-range``).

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
the corner's cap_cmim value. Latest: -1.42 / -1.21 / -1.79 %: met.
