# Benches

Plain ngspice decks in tb/, each printing its figures as `name = number`; the transient ones
write a wrdata file that scripts/post.tcl reads (gain, offset, residual, periods, error). Every
deck takes `{vdd}` for its supply and `{fclk}` for its clock. Shared parts: tb/refs.spice
(supply through 1 ohm, references through 1 kohm, VDD ramped from 0 V with every node at 0 V),
tb/env.spice (the IP, the sensor model tb/sensor.spice, the clock through a kit inverter, 2 pF
output loads), tb/pins.spice (static logic pins through 10 kohm), tb/powerup.spice (the reset
time and the calibration logic tb/logic.spice), tb/frozen.spice (the circuit with its switches
held in one phase, for ac and noise).

| bench | rows | what it simulates | span | wall time, one run |
|---|---|---|---|---|
| main | main_typ, main, main_cf2 | whole IP with the logic (d_cosim): power-up, reset, calibration of +230 fF at Cf = 1 pF, then Cf = 4 pF (2 pF for main_cf2) and dC = +100 fF, -100 fF | transient, 10 us + 8 + 16.7 + 20.3 periods | 559 s |
| gain | gain_pos, gain_neg (+ 250 kHz stretch) | whole IP, trim 0, Cf = 4 pF, dC = 0, +100, -100 fF | transient, 34 periods | 230 s |
| linearity | nonlinearity | whole IP, Cf = 1 pF, 1.08 V, nine levels of dC over -100..+100 fF | transient, 57 periods | 374 s |
| offset | offset (30 mismatch samples) | whole IP, C1 = C2, trim 0, Cf = 4 pF | transient, 16 periods | 117 s a sample |
| cal | residual_p230, residual_m170, cal_periods (+ 250 kHz stretch) | as main, dC = 0, residual at Cf = 4 pF | transient, 10 us + 8 + 32 periods | 602 s |
| loop | ota_pm, ota_pm_reset, cmfb_pm, buffer_pm | frozen phase 2 and phase 1 circuits, Middlebrook double injection | op + 6 ac sweeps, 100 Hz-1 GHz | 28 s |
| startup | startup | bias block from 0 V (uic), and a copy released from its zero-current state | transient, 60 us | 1 s |
| supply | supply | whole IP, Cf = 4 pF, dC = +100 fF; mean VDD current over 4 whole periods | transient, 10 periods | 81 s |
| noise | noise (stretch) | .noise of the frozen circuits with the sampling folded in (an estimate) | 2 op + 3 noise sweeps | 6 s |
| logic | logic_bench, logic_reset | Icarus: the search against a model of the path over 1803 cases; reset test with unknown outputs | digital | about 1 s |

Wall times are from the typical-corner runs (the offset's from a slow-corner sample) of
`signoff run signoff/rocap.toml` on 2026-12-23 on this machine's 8 cores, with eight ngspice
runs side by side, one thread each. The whole run took 41 minutes (spec check 36 minutes, then
the planted fault). The long poles are cal (12 runs, 6 of them at 250 kHz) and main (6 runs,
3 of them at Cf = 2 pF); the 30 offset samples fill the cores between them.
