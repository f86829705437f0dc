# Rocap

Rocap is a self-calibrating switched-capacitor readout IP for a MEMS capacitive half-bridge
accelerometer (C1 = C0 + dC, C2 = C0 - dC, C0 = 5 pF) in IHP SG13G2: sg13_lv devices and
cap_cmim, 1.08-1.32 V, -40 to 85 C. It gives a fully differential output
Vout = V(OUTP) - V(OUTN) = 2*dC*Vp/Cf (120 mV at dC = 100 fF, Vp = 0.6 V, Cf = 1 pF), positive
for C1 > C2, and at power-up it nulls the sensor's C1 - C2 imbalance with an on-chip trim array
found by a successive-approximation search. Its defining technique is correlated double
sampling: the OTA's offset and 1/f noise, stored on auto-zero capacitors in the reset phase, are
subtracted from the sense phase's sample.

```
 VEXH/VEXL -> drive -> E1 --C1--+                            phase 1: reset, auto-zero
                       E2 --C2--+ MASS                       phase 2: sense; PH2S: sample
 trim 31 x 10 fF + sign --------+          +--Cf (1/2/4 pF)--+
                                +-> INN  +-----+ OUTP -> Caz -> A+ -S/H(PH2S)- Ch+ -> buf -> R -+-> OUTP
 dummy 10 pF ---------------------> INP  | ota | OUTN -> Caz -> A- -S/H(PH2S)- Ch- -> buf -> R -+-> OUTN
                                +--Cf----+ cmfb|  (CMFB holds INN/INP at VCMI)       cmp <- buf outputs
 CLK -> phases -> PH1 PH1E PHAZ PH2 PH2S PH2E STB rocap_cal (clocked by PH1) <- CMPO -> TRIM[5:0], CALF
 bias (beta multiplier + start-up) -> 5 uA to each block, one spare output for a second axis
```

## Results

Figures of `signoff run signoff/rocap.toml` on 2026-12-23 (started 16:38, spec check 64
minutes): the whole IP with the drawn core simulated as extracted from its layout and every
other block from its schematic; `signoff run signoff/core.toml` the same day for the core alone
(extracted). Corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, res/cap wcs), fast (ff,
1.32 V, 85 C, res/cap bcs). In that run the benches' supply had 1 ohm in series, and 4 runs
stopped in ngspice on it (marked below); the supply is ideal again since (tb/refs.spice,
doc/failures.md), and those runs were repeated with it where said: the clean-clone CI run of
commit e54cdd8 (same day, ideal supply) ran them to their ends. The verdict is SIGNOFF OPEN:
what is not built stands in signoff/pending.

A later clean-clone CI run (.ci/run with an empty HOME, commit ae97f84, which added the model,
the flow and their faults; 2026-12-23 23:22 to 2026-12-24 01:38) ended SIGNOFF PASS for both
configurations: signoff/rocap.toml's 30 spec items (model_gain, model_cal, trim_cal and the flow
rows among them) and its 3 planted faults, signoff/core.toml's DRC, LVS, extraction, core_gain
and its layout fault; CI wall time 135 min, with four runs of the mismatch calibration record
(runs/mc_cal.txt) sharing the machine for its first 95 minutes. doc/datasheet.md is made from
that run's folders.

| row | figure | limit | result: typ / slow / fast | status |
|---|---|---|---|---|
| main_typ, main | main.err_pct | +-3 % | -1.26 / -1.13 / -1.53 % | met |
| main_cf2 (own row, Cf = 2 pF) | main.err_pct | +-3 % | -1.39 / -1.21 / -1.74 % | met |
| gain_pos | gain.err_pos_pct | +-3 % | -1.24 / -1.17 / -1.56 % | met |
| gain_neg | gain.err_neg_pct | +-3 % | -1.29 / -1.10 / -1.50 % | met |
| gain_pos_108, gain_neg_108 (own rows, 1.08 V) | gain.err_*_pct | +-3 % | -1.33, -1.29 / -1.17, -1.10 / -1.67, -1.61 % | met |
| nonlinearity (1.08 V, Cf = 1 pF) | linearity.inl_pct | <= 0.5 % FS | 0.040 / 0.016 % FS; fast 0.238 % FS in the clean-clone CI run of e54cdd8 (the sign-off run's fast run stopped on the 1 ohm supply); repeat 0.017 / 0.061 / -0.003 % FS | met |
| offset (slow, 30 samples) | offset.vout_mv, mean +- 3 sigma | +-8 mV | all 30 samples in the clean-clone CI run of e54cdd8 (ideal supply): mean 0.14 mV, sigma 0.87 mV, -2.46..+2.74 mV (the sign-off run: 28 ran, 2 stopped on the 1 ohm supply) | met |
| residual_p230 | cal.residual_mv | +-12 mV | 0.37 / 0.06 / 0.38 mV | met |
| residual_m170 | cal.residual_mv | +-12 mV | -1.08 / -0.66 / -1.42 mV | met |
| cal_periods | cal.periods | 1..32 | 13 in every run | met |
| residual under mismatch (own record, runs/mc_cal.txt) | cal.residual_mv, 30 samples at slow, +230 fF | +-12 mV | -0.76..+2.83 mV, sigma 0.77 mV, 13 periods in every sample (`make mc-cal`'s command, 2026-12-23, core extracted) | met |
| ota_pm | loop.pm_dm_deg | >= 60 deg | 89.0 / 93.5 / 88.6 | met |
| ota_pm_reset | loop.pm_reset_deg | >= 45 deg | 104.7 / 95.0 / 109.7 | met |
| cmfb_pm | loop.pm_cm_deg | >= 60 deg | 95.5 / 97.6 / 95.5 | met |
| buffer_pm | loop.pm_buf_deg | >= 60 deg | 68.0 / 71.0 / 65.3 | met |
| startup | startup.ibias_ua | >= 1 uA | 5.04 / 4.49 / 5.80 uA | met |
| supply | supply.idd_ua | <= 550 uA | 132.6 uA typ | met |
| cmp_offset (own row, 30 samples at typ) | cmpoff.offset_mv, mean +- 3 sigma | +-7.5 mV | sigma 1.75 mV, -5.13..+5.40 mV (slow and fast by hand: runs/cmpoff.txt) | met |
| switch_settling (own row) | switches.min_tau_100k | >= 6.9 | 859 / 29.0 / 2581 | met |
| core_gain (signoff/core.toml, extracted) | core.err_pct | +-3 % | -1.27 / -1.13 / -1.49 % | met; DRC 0, LVS match |
| logic_bench, logic_reset | logic.* | 0 | 0 failures, 0 unknown outputs | met |
| model_gain | model.gain_diff_pct | +-2 % | -0.082 / -0.128 / -0.064 % (`signoff sim ... model` at each corner, 2026-12-23: the model with its block benches' parameters against the whole IP as transistors, core extracted) | met |
| model_cal (own row) | model.cal_failures | 0 | model, same runs: 0 of 621 at every corner; largest residual +1.78 / +1.63 / +6.79 mV (the last at +310 fF, beyond the fast corner's 275 fF trim range) | met |
| trim_cal (own row) | trimcal.cal_failures | 0 | model with the trim and feedback schematics' parameters: 0 of 621 at typ (`signoff sim`, 2026-12-23) | met |
| flow_setup_slow, flow_hold_slow | flow.*_slow_ns | >= 0 ns | routed layout with the flow's extracted parasitics: setup 24.07 ns, hold 0.427 ns | met |
| flow_setup_fast, flow_hold_fast | flow.*_fast_ns | >= 0 ns | setup 24.51 ns, hold 0.150 ns | met |
| flow_violations | flow.violations | 0 | 0 (routing DRC 0, antenna 0) | met |
| noise (stretch) | noise.vn_uv, an estimate from .noise | <= 50 uV | 18.8 / 17.6 / 20.9 uV | met |
| gain_pos_250k, gain_neg_250k (stretch) | gain.* at 250 kHz | +-3 % | -1.39 (CI run of e54cdd8; gain_pos) / -1.09, -1.11 / -1.84, -1.84 % | printed |
| residual_*_250k, cal_periods_250k (stretch) | at 250 kHz | +-12 mV, 1..32 | 0.37, -1.07 / 0.05, -0.75 / 0.15, -0.13 mV; 13 periods | met |
| switch_settling_250k (stretch) | switches.min_tau_250k | >= 6.9 | 261 / 10.1 / 861 | met |

About 1 % of the gain error is the drawn core's wiring on the CDS nodes A (core bench: -0.1 %
on the schematic, -1.1 to -1.5 % extracted). Supply current 133 uA at typical (limit 550 uA).
The planted faults: sh_wrong_phase (the sample-and-hold on PH1E where the top joins the core)
is caught by main_typ; trim_sign_swapped (the trim array's sign multiplexer with its inputs
swapped) moves the model's trim weights, and the model's calibration with them fails trim_cal
(621 of 621 cases at typ in a copy with the patch, by hand); judge_first_sample (rocap_cal
deciding on the first sample after a code change, R5) is caught by logic_bench (30 failures of
the path bench, by hand); cap_plates_swapped (the layout script swaps every capacitor's plates)
is caught by LVS in signoff/core.toml.

The model (model/rocap_model.sv) is a real-number SystemVerilog model of the signal path, one
period at a time: the charge amplifier's step (C1 - C2 - trim) * Vp / Cf less its finite-gain
error, the CDS path gain and memory, the held offset, the buffers' gain and offset, the
comparator and the first-order output filter. Its parameters come from block benches at the
same corner (tb/model/: the feedback block's Cf by ac, each trim bit's charge, the buffers by
dc, the filter by ac, and the drawn core as extracted in an 18-period transient), run by the
command bench `model` (scripts/model.tcl), which also runs the transistor gain bench at that
corner and compares the two gains (model_gain). `make model` records the model's 200 Hz, 100 fF
sine over 200 cycles and its calibration over every C1 - C2 in -310..+310 fF at each corner in
runs/model.txt.

The calibration logic goes through the kit's stock OpenROAD flow (`make flow`: flow/run.tcl with
flow/config.mk and flow/rocap_cal.sdc, sg13g2_stdcell, 65 cells, 140 x 140 um die; the 250 kHz
clock, timed one library corner at a time with a 5 % derate); its figures above are from
`signoff sim signoff/rocap.toml flow` on 2026-12-23 (OR_SEED = 1, the same on three runs).

## Using it

- Pins (spice/rocap.spice): VDD VSS CLK (100 kHz, high = reset phase) VCMI (0.65 V) VCMO
  (0.55 V) VEXH (0.9 V) VEXL (0.3 V) MASS E1 E2 OUTP OUTN CF1 CF0 T5..T0 CALF CMPO PH1.
- Feedback capacitance: CF1 CF0 = 00: 1 pF, 01: 2 pF, 10 and 11: 4 pF; CALF = 1 forces 1 pF.
- Reset: hold RST_N of the calibration logic low for at least 8 clock periods after VDD is
  valid, with CLK running. The 8 periods are a choice (bias, CMFB and CDS settle well within it
  at every corner simulated); a shorter reset has not been simulated. Calibration then ends within
  16 periods (13 at every corner simulated) and the code holds until the next reset.
- The logic is rtl/rocap_cal.sv (clock PH1, input CMPO, outputs T5..T0, CALF, done).

## Tools and commands

The project needs the sign-off command `signoff` (installed on the machine at /opt/signoff),
ngspice 45 with XSPICE, Verilator, Icarus Verilog, Magic, Netgen and KLayout, tclsh 8.6 with
tcllib, and the ihp-sg13g2 kit under $PDK_ROOT. `signoff run signoff/rocap.toml` judges every
row of the specification (the locked limits in signoff/rocap.limits.toml) and the project's own
rows; `signoff run signoff/core.toml` judges the drawn core alone (DRC, LVS, its extracted gain;
signoff/core.limits.toml). The last line of each is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list
of what is not met or not built yet.

Two commands do all the set-up:

- `make typ`: builds the logic's co-simulation model and the core's layout, and runs the main
  bench at the typical corner (whole IP, power-up, calibration, +-100 fF), printing its figures.
- `make check`: the test command, which CI (.ci/run) calls: it builds everything from source
  (the logic's model, the core's layout), runs the tcltest cases of the measurement procedures
  and of the layout's placement, and the logic's Icarus benches, runs `signoff run` on every
  configuration in signoff/ and prints signoff/pending. CI prints its wall time at the end.

Other targets: `make model` (the model's records, runs/model.txt), `make mc-cal` (the
calibration bench over 30 mismatch samples at slow, runs/mc_cal.txt), `make flow` (rocap_cal
through the OpenROAD flow into build/flow/), `make datasheet` (doc/datasheet.md and its plots
from the last sign-off run's data), `make layout` (build/layout/core.gds from layout/core.tcl), `make layout-png`
(doc/core_layout.png), `make cal MIS=230f` (or `MIS=-170f`), `make mc` (the offset bench over 30
mismatch samples at the slow corner, recorded in runs/mc.txt with its failures), `make crossings`
(every block bench at the crossing corners: ss/-40 C/1.08 V with res and cap wcs and bcs,
ff/85 C/1.08 V with bcs and wcs; recorded in runs/crossings.txt), `make test`.

## Layout of the project

- spice/: one subcircuit a file (bias, ota, cmfb, cds, core, feedback, trim, drive, phases,
  buf, lpf, cmp, rocap), with the reasons for the sizes beside the devices.
- layout/: the core's layout, drawn by a Magic Tcl script from the netlists' sizes and a
  placement table (core.tcl, netlist.tcl, place.tcl with its tcltest cases place.test), and
  png.py for its picture. The GDS is built, never committed.
- tb/: the benches (doc/benches.md), tb/blocks/ the block benches used while designing
  (run by hand with `tclsh scripts/ngrun.tcl CORNER DECK`, at the crossing corners by
  `make crossings`); tb/steps.spice the benches' breakpoints (generated by tb/steps.tcl).
- rtl/: the calibration logic; tb/cosim/ its ngspice wrapper; mk/logic.mk its builds; flow/
  its OpenROAD flow (mk/flow.mk).
- model/: the real-number model and its Icarus bench; model/typ/params.svh, the typical
  corner's parameters (generated by `make model`), which the logic's bench around the model
  reads; tb/model/ the block benches that give the parameters; scripts/model.tcl runs them.
- scripts/: measure.tcl and post.tcl, the measurement procedures that read the benches' data;
  model.tcl, the model's benches; datasheet.tcl, the datasheet's generator;
  ngrun.tcl, a hand runner for block decks.
- tests/: tcltest cases (tests/cases/, generated by tests/cases/make_cases.tcl), the logic's
  Icarus benches (tests/logic/), planted faults (tests/faults/).
- runs/: records of the longer runs (make mc, make crossings, make model, the OTA's and the
  comparator's block figures).
- doc/: design_review.rst (the review table: R1-R8, F1-F6 and the second review's cases, each
  with its test and latest result), failures.md (each design failure, cause and fix),
  benches.md, core_layout.png.
