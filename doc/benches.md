# Benches

Plain ngspice decks in tb/, each printing its figures as `name = number`; the transient ones
write a wrdata file that scripts/post.tcl reads (gain, offset, residual, periods, error). Every
deck takes `{vdd}` for its supply and `{fclk}` for its clock. Shared parts: tb/refs.spice
(an ideal supply, references through 1 kohm, VDD ramped from 0 V with every node at 0 V),
tb/env.spice (the IP, the sensor model tb/sensor.spice, the clock through a kit inverter, 2 pF
output loads), tb/pins.spice (static logic pins through 10 kohm), tb/powerup.spice (the reset
time and the calibration logic tb/logic.spice), tb/frozen.spice (the circuit with its switches
held in one phase, for ac and noise).

| bench | rows | what it simulates | span | wall time, one run |
|---|---|---|---|---|
| main | main_typ, main, main_cf2 | whole IP with the logic (d_cosim): power-up, reset, calibration of +230 fF at Cf = 1 pF, then Cf = 4 pF (2 pF for main_cf2) and dC = +100 fF, -100 fF | transient, 10 us + 8 + 16.7 + 20.3 periods | 916 s (slow) |
| gain | gain_pos, gain_neg, gain_pos_108, gain_neg_108 (+ 250 kHz stretch) | whole IP, trim 0, Cf = 4 pF, dC = 0, +100, -100 fF; levels of npl = 10 periods at 100 kHz, 25 at 250 kHz | transient, 3 npl + 4 periods | 457 s (slow) |
| linearity | nonlinearity | whole IP, Cf = 1 pF, 1.08 V: 10 periods after VDD, nine levels of dC over -100..+100 fF and a return to the first, 10 periods each | transient, 10 us + 110.7 periods | 1315 s (typ) |
| offset | offset (30 mismatch samples) | whole IP, C1 = C2, trim 0, Cf = 4 pF | transient, 16 periods | 164 s a sample (slow) |
| cal | residual_p230, residual_m170, cal_periods (+ 250 kHz stretch) | as main, dC = 0, residual at Cf = 4 pF | transient, 10 us + 8 + 32 periods | 699 s (slow) |
| loop | ota_pm, ota_pm_reset, cmfb_pm, buffer_pm | frozen phase 2 and phase 1 circuits, Middlebrook double injection | op + 6 ac sweeps, 100 Hz-1 GHz | about 30 s |
| startup | startup | bias block from 0 V (uic), and a copy released from its zero-current state | transient, 60 us | 1 s |
| supply | supply | whole IP, Cf = 4 pF, dC = +100 fF; mean VDD current over 4 whole periods | transient, 10 periods | about 2 min |
| noise | noise (stretch) | .noise of the frozen circuits with the sampling folded in (an estimate): the reset sample in the auto-zero state, the signal sample in phase 2 | 2 op + 3 noise sweeps | under 1 min |
| cmpoff | cmp_offset (30 mismatch samples) | the comparator alone, strobed by a kit inverter, inputs through 3 kohm and 0.1 pF at 0.55 V; binary search over strobes to 2.4 uV | 16 transients of 80 ns | about 20 s a sample |
| switches | switch_settling (+ 250 kHz stretch) | cds, cmfb and feedback held in each phase: R_on of every mid-rail switch by a 10 kHz ac current, its load, and its phase's high time from two phase generators at 100 and 250 kHz | op, ac, transient | 70-110 s |
| logic | logic_bench, logic_reset | Icarus: the search against a model of the path over 1803 cases (code within one step of ideal); rocap_cal around the real-number model with the typical corner's parameters (model/typ/params.svh), every C1 - C2 in -310..+310 fF at comparator offsets 0 and +-5.25 mV (residual within +-12 mV at Cf = 4 pF, 32 periods); reset test with unknown outputs | digital | about 10 s |
| model | model_gain, model_cal | command bench (scripts/model.tcl bench): block benches of tb/model/ give the real-number model (model/rocap_model.sv) its parameters at the corner: feedback Cf by ac (cf.sp), trim bit weights and sign by the charge each moves (trim.sp), buffer gain and offset by dc (buf.sp), filter time constant by ac (lpf.sp), and the drawn core as extracted with bias, phases, drivers, feedback, trim and buffers at dC = +-100 fF (core.sp: the charge amplifier's gain error, the CDS path gain and memory, the held offset); beside them the transistor gain bench tb/gain.sp; then the model on the same schedule, both measured by post.tcl; the model's calibration over -310..+310 fF and a 200 Hz sine | 18-period transient (core), the gain bench's transient, ac and dc | about 15 min (slow; `signoff sim ... model`, 2026-12-23, three corners side by side) |
| trimcal | trim_cal | command bench (scripts/model.tcl trimcal): the trim and feedback benches of tb/model/ alone, then the model's calibration over -310..+310 fF with those weights and Cf (the rest at design values) | short transients and ac | under 1 min |
| flow | flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations | command bench (make flow, flow/run.tcl): rocap_cal on the kit's stock OpenROAD flow (sg13g2_stdcell, CORNERS = slow fast), then timed one library corner at a time with a 5 % derate; routing and antenna violations | 250 kHz clock | about 70 s |
| core (signoff/core.toml) | core_gain | the drawn core as extracted, with the schematic feedback, sensor, drivers, phases and bias: the held CDS step between dC = +100 and -100 fF at Cf = 4 pF | transient, 18 periods | about 2 min |

Every transient deck includes tb/steps.spice, bench-only breakpoints through each period's
latch and switch events and through the supply ramp (generated by tb/steps.tcl; doc/failures.md).
Wall times are from `signoff run signoff/rocap.toml` on 2026-12-23 on this machine's 8 cores,
with eight ngspice runs side by side, one thread each. Its spec check took 64 minutes; the long
poles are the three linearity runs (22 minutes each) and the twelve cal runs. CI runs it whole,
with signoff/core.toml and the planted faults, which puts CI well over its 30-minute aim: CI
prints its wall time at the end.
