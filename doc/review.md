# Review table

Each finding of the design review of the plan (R1-R8), the test or run that shows it fixed, and
its latest result. Results are from the schematic (no layout is drawn yet), from `signoff run
signoff/rocap.toml` on 2026-12-23 (loop rows: `signoff sim signoff/rocap.toml loop noise` the
same day); "pending" rows stand in signoff/pending.

| finding | fix in the design | test or run | latest result |
|---|---|---|---|
| R1 gain depends on the mismatch of the two input networks | spice/cmfb.spice senses the summing nodes and holds them at VCMI; Cf carries the whole charge | rows gain_pos, gain_neg, main, main_typ at every corner, with the 1 pF pad on MASS (tb/sensor.spice) | gain_pos -0.39 % typ, -0.51 % fast; gain_neg -0.39 % typ, -0.50 % fast; main -0.39 / -0.40 / -0.51 % (typ / slow / fast), main_typ met. Slow gain not measured (ngspice stops; pending) |
| R2 output sign inverted | spice/drive.spice: E1 = VEXH outside phase 2; trim units with T5 = 1 step like E2; CMPO = 1 for OUTP > OUTN; the logic keeps a bit while CMPO = T5 | gain_pos (a swapped sign reads -200 %); tcltest cases post-gain swapped sign and gain_error sign (tests/measure.test); residual_p230, residual_m170 | sign correct at every corner run (gain_pos about -0.4 %, not -200 %); the swapped-sign tcltest cases pass (102 of 102); residual_p230 met (0.62-1.33 mV), residual_m170 -0.62 mV typ, -1.20 mV fast |
| R3 sample-and-hold transparent in all of phase 2 | spice/cds.spice samples on PH2S, which spice/phases.spice raises about 1 us after PH2 from a bias-starved ramp | gain_pos, gain_neg at every corner; gain_pos_250k, gain_neg_250k (stretch); model_gain (pending: no model yet) | gain rows within -0.51 % where measured; residual 250 kHz stretch rows met (1.35 mV slow, -1.46 mV fast), gain 250 kHz not measured at slow; model_gain pending |
| R4 mid-rail switches dead at the slow corner | not built yet: the first cut uses transmission gates | gain, nonlinearity and residual rows at the slow corner; switch bench with R_on at ss, -40 C, 1.08 V (pending) | open: transmission gates; the slow-corner gain and residual runs that finished meet their rows, nonlinearity misses for another cause (OTA headroom at 1.08 V); pending |
| R5 logic judged each code on the first sample | rtl/rocap_cal.sv is clocked by PH1, after STB has resolved; two periods a decision | residual_p230, residual_m170, cal_periods; logic_bench (Icarus, with the 1/9 held-value memory in its model of the path) | 13 periods to done at every corner run; residual_p230 met at every corner; logic_bench 0 failures of 1803 cases |
| R6 loop benches had no valid operating point | tb/frozen.spice: 1 GH inductors give the floating nodes their phase-1 DC point; Middlebrook probes; tb/loop.sp prints the summing nodes and prints no margin outside VCMI +- 20 mV | ota_pm, cmfb_pm, noise | summing nodes at 0.649-0.654 V in both phases at every corner (VCMI +- 20 mV check passed); ota_pm 88.3-93.2 deg, cmfb_pm 94.7-97.4 deg; noise estimate 16.6-19.6 uV |
| R7 phase-1 reset loop never checked | 20 um reset transmission gates sized with the OTA for the 11 pF on MASS | ota_pm_reset (at least 45 deg) at every corner | ota_pm_reset 93.2 deg slow, 103.5 typ, 113.2 fast (limit 45) |
| R8 calibration residual budget miscounted | comparator sigma(offset) estimated at 1.8 mV (spice/cmp.spice), under the plan's 2.5 mV | residual_p230, residual_m170; the residual over 30 mismatch seeds (pending) | residual_p230 1.33 mV worst, residual_m170 -1.20 mV worst where measured (limit 12 mV, plan 8.3 mV); the 30-seed residual is not run yet (pending) |
