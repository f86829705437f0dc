# Review table

Each finding of the design review of the plan (R1-R8), the test or run that shows it fixed, and
its latest result. Results are from the schematic (no layout is drawn yet), from the run named
in the last column; "pending" rows stand in signoff/pending.

| finding | fix in the design | test or run | latest result |
|---|---|---|---|
| R1 gain depends on the mismatch of the two input networks | spice/cmfb.spice senses the summing nodes and holds them at VCMI; Cf carries the whole charge | rows gain_pos, gain_neg, main, main_typ at every corner, with the 1 pF pad on MASS (tb/sensor.spice) | R1_RESULT |
| R2 output sign inverted | spice/drive.spice: E1 = VEXH outside phase 2; trim units with T5 = 1 step like E2; CMPO = 1 for OUTP > OUTN; the logic keeps a bit while CMPO = T5 | gain_pos (a swapped sign reads -200 %); tcltest cases post-gain swapped sign and gain_error sign (tests/measure.test); residual_p230, residual_m170 | R2_RESULT |
| R3 sample-and-hold transparent in all of phase 2 | spice/cds.spice samples on PH2S, which spice/phases.spice raises about 1 us after PH2 from a bias-starved ramp | gain_pos, gain_neg at every corner; gain_pos_250k, gain_neg_250k (stretch); model_gain (pending: no model yet) | R3_RESULT |
| R4 mid-rail switches dead at the slow corner | not built yet: the first cut uses transmission gates | gain, nonlinearity and residual rows at the slow corner; switch bench with R_on at ss, -40 C, 1.08 V (pending) | R4_RESULT |
| R5 logic judged each code on the first sample | rtl/rocap_cal.sv is clocked by PH1, after STB has resolved; two periods a decision | residual_p230, residual_m170, cal_periods; logic_bench (Icarus, with the 1/9 held-value memory in its model of the path) | R5_RESULT |
| R6 loop benches had no valid operating point | tb/frozen.spice: 1 GH inductors give the floating nodes their phase-1 DC point; Middlebrook probes; tb/loop.sp prints the summing nodes and prints no margin outside VCMI +- 20 mV | ota_pm, cmfb_pm, noise | R6_RESULT |
| R7 phase-1 reset loop never checked | 20 um reset transmission gates sized with the OTA for the 11 pF on MASS | ota_pm_reset (at least 45 deg) at every corner | R7_RESULT |
| R8 calibration residual budget miscounted | comparator sigma(offset) estimated at 1.8 mV (spice/cmp.spice), under the plan's 2.5 mV | residual_p230, residual_m170; the residual over 30 mismatch seeds (pending) | R8_RESULT |
