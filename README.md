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
 CLK -> phases -> PH1 PH1E PH2 PH2S PH2E STB      rocap_cal (clocked by PH1) <- CMPO -> TRIM[5:0], CALF
 bias (beta multiplier + start-up) -> 5 uA to each block, one spare output for a second axis
```

## Results

Every figure is from the schematic (no layout is drawn yet: the core's estimated wire loads are
simulated), from `signoff run signoff/rocap.toml` on 2026-12-23 (the loop and noise rows from
`signoff sim signoff/rocap.toml loop noise` of the same day, after their operating-point fix).
Corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, res/cap wcs), fast (ff, 1.32 V,
85 C, res/cap bcs). "Not measured" means ngspice stopped before the figure (doc/failures.md).
The verdict is SIGNOFF OPEN: what is unmet or not built stands in signoff/pending.

| row | figure | limit | result (worst, where) | status |
|---|---|---|---|---|
| main_typ | main.err_pct | +-3 % | -0.39 % typ | met |
| main | main.err_pct | +-3 % | -0.51 % fast (typ -0.39, slow -0.40) | met |
| main_cf2 (own row, Cf = 2 pF) | main.err_pct | +-3 % | -0.78 % fast, -0.62 % typ; slow not measured | unmet (pending) |
| gain_pos | gain.err_pos_pct | +-3 % | -0.51 % fast, -0.39 % typ; slow not measured | unmet (pending) |
| gain_neg | gain.err_neg_pct | +-3 % | -0.50 % fast, -0.39 % typ; slow not measured | unmet (pending) |
| nonlinearity | linearity.inl_pct | <= 0.5 % FS | 5.70 % fast, 4.52 % slow, 2.98 % typ (1.08 V) | missed (pending) |
| offset | offset.vout_mv, 3 sigma, 30 samples | +-8 mV | 9 of 30 samples not measured; the 21 others -2.06 to +1.34 mV, mean +- 3 sigma -2.85..+2.67 mV (runs/mc.txt, make mc) | unmet (pending) |
| residual_p230 | cal.residual_mv | +-12 mV | 1.33 mV slow (typ 0.84, fast 0.62) | met |
| residual_m170 | cal.residual_mv | +-12 mV | -1.20 mV fast, -0.62 mV typ; slow not measured | unmet (pending) |
| cal_periods | cal.periods | 1..32 | 13 wherever it ran; slow -170 fF not measured | unmet (pending) |
| ota_pm | loop.pm_dm_deg | >= 60 deg | 88.3 deg fast (88.8 typ, 93.2 slow) | met |
| ota_pm_reset | loop.pm_reset_deg | >= 45 deg | 93.2 deg slow (103.5 typ, 113.2 fast) | met |
| cmfb_pm | loop.pm_cm_deg | >= 60 deg | 94.7 deg fast (94.8 typ, 97.4 slow) | met |
| buffer_pm | loop.pm_buf_deg | >= 60 deg | 65.4 deg fast (68.2 typ, 71.2 slow) | met |
| startup | startup.ibias_ua | >= 1 uA | 4.49 uA slow (5.04 typ, 5.80 fast) | met |
| supply | supply.idd_ua | <= 550 uA | 148.3 uA typ | met |
| model_gain | model.gain_diff_pct | +-2 % | no model yet | not built (pending) |
| logic_bench | logic.failures | 0 | 0 of 1803 cases | met |
| logic_reset | logic.unknown_outputs | 0 | 0 | met |
| flow_* (5 rows) | flow.* | slack >= 0, 0 violations | no flow script yet | not built (pending) |
| noise (stretch) | noise.vn_uv, an estimate from .noise | <= 50 uV | 19.6 uV fast (18.2 typ, 16.6 slow) | met |
| gain_pos_250k, gain_neg_250k (stretch) | gain.* at 250 kHz | +-3 % | slow not measured | printed |
| residual_p230_250k, residual_m170_250k (stretch) | cal.residual_mv at 250 kHz | +-12 mV | 1.35 mV slow, -1.46 mV fast | met |
| cal_periods_250k (stretch) | cal.periods at 250 kHz | 1..32 | 13 | met |

Supply current 148 uA at typical (budget 300 uA, limit 550 uA). The planted fault
sh_wrong_phase (tests/faults/sh_wrong_phase.patch: the sample-and-hold on PH1E) is caught by
main_typ.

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

Other targets: `make layout` (build/layout/core.gds from layout/core.tcl), `make layout-png`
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
- rtl/: the calibration logic; tb/cosim/ its ngspice wrapper; mk/logic.mk its builds.
- scripts/: measure.tcl and post.tcl, the measurement procedures that read the benches' data;
  ngrun.tcl, a hand runner for block decks.
- tests/: tcltest cases (tests/cases/, generated by tests/cases/make_cases.tcl), the logic's
  Icarus benches (tests/logic/), planted faults (tests/faults/).
- runs/: records of the longer runs (make mc, make crossings, the OTA's and the comparator's
  block figures).
- doc/: design_review.rst (the review table: R1-R8, F1-F6 and the second review's cases, each
  with its test and latest result), failures.md (each design failure, cause and fix),
  benches.md, core_layout.png.
