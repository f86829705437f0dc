# Block budgets

Each block's budget at its worst corner, as the project's plan gives it: the column "budget,
worst corner" of the architecture's Blocks table, copied here for the blocks that `make
crossings` runs a bench of, so that the project reads it from its own tree. `make crossings`
(mk/crossings.mk) prints each block's line beside that bench's figures in runs/crossings.txt,
and fails before it runs anything when a block of its benches has no line here.

Two lines are not in the Blocks table: `switches` is the plan's paragraph on mid-rail switches
(finding R4 of its design review) as the switch bench measures it, and `logic` the plan's
paragraph on the calibration logic. The `phases` line gives the plan's timing section where its
table says "gaps as above at every corner".

| block | budget, worst corner |
|---|---|
| `bias` | starts from 0 V at every corner; ≤ 40 µA |
| `ota` | A0 ≥ 66 dB over 0.65 ± 0.2 V; UGB ≥ 8 MHz into the φ2 load at Cf = 1 pF; ≤ 120 µA |
| `phases` | gaps and early phases ≥ 10 ns at the fast corner; STB → CMPO settled before PH1 ↑ at the slow corner (the Blocks table: "gaps as above at every corner") |
| `buf` | linear over VCMO ± 0.15 V at ss, −40 °C, 1.08 V; σ(offset) ≤ 1 mV; PM ≥ 60°; ≤ 60 µA |
| `lpf` | corner 15–30 kHz at every corner |
| `cmp` | resolves 0.5 mV before PH1 ↑; σ(offset) ≤ 2.5 mV (R8) |
| `switches` | R4: every mid-rail switch settles to 0.1 % in its phase (6.9 R_on*C time constants), at 100 kHz; 250 kHz is the stretch clock (not in the Blocks table) |
| `logic` | rtl/rocap_cal.sv, done within 16 periods of reset (limit 32) (not in the Blocks table) |
