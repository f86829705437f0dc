# Design failures

Each failure met while designing, with its cause and fix, in a few lines. Figures are from the
schematic unless said otherwise.

## Charge amplifier and CDS

**OTA gain 49 dB on the first cut (tb/blocks/ota_tb.sp, typical).** Cause: the cascode gate biases
were wrong by hundreds of mV (the PMOS cascode diode had W/L = 1/6, the NMOS one 1/8), leaving the
top sources at 0.13 V of drain-source voltage; and L = 0.5 um devices gave an intrinsic gain of 26
to 52. Fix: L = 2 um for the pair and both cascodes, L = 4 um bottom sources, cascode diodes
resized for about 0.2 V across the sources: 64.4 dB at typical, 62.0 dB slow, 65.7 dB fast. Still
under the plan's 66 dB; the gain rows carry the difference (0.4 % at Cf = 4 pF).

**Summing nodes 33 mV above VCMI (charge amplifier + CDS, transient, typical).** Cause: an SC CMFB
is proportional: it holds CMC - VBN = sensed common mode - VCMI, so any CMC that the OTA needs
other than VBN appears one-for-one at the summing nodes; the bottom sources carried less than
their mirror reference at 0.29 V of drain voltage. Fix: bottom sources widened (W = 2.3 um) so
that CMC = VBN balances the OTA: the offset is 2 to 5 mV over the corners (tb/blocks/ota_tb.sp, cmc_minus_vbn_mv: +1.7, -2.4, +5.3 mV at typ, slow, fast).

**Common-mode loop gain of 5.5 (loop bench, typical).** Cause: CMC steered half of the bottom
current, and the 100 fF sense capacitors shared CMC with about 0.25 pF of gate capacitance. The
summing nodes' common mode then moved by about 1/6 of the signal charge's half, which the
MASS-dummy mismatch turns into gain error. Fix: CMC steers all the bottom current and the sense
and refresh capacitors are 250 fF: loop gain 12.4, crossover 0.42 MHz, 95 degrees.

**Loop bench hung in its operating point.** Cause: with two frozen copies of the charge amplifier
in one deck, ngspice's gmin and source stepping failed and it fell back to a transient operating
point, which with 1 GH inductors never ends; .nodeset made it worse. Fix: one frozen copy, its
phase levels turned over between the phase-2 and phase-1 analyses with `alter`.

**Whole-IP transients stop with "timestep too small" (gain, cal, main, offset; mostly at the
slow corner).** Seen: ngspice cuts the step to 1.25e-19 s at a clock edge or as PH2S rises, and
names a node without a source on it: first vdd (through 1 ohm), then vcmi once the supply was
ideal, then a bias node once the references were ideal. Tried on the failing decks, each
failing again at the same or another event: gear, gear with maxord 1 and 2, and trapezoidal
integration; reltol 1e-3 and 5e-3, vntol 1e-5 and 1e-4, abstol 1e-11 to 1e-9, trtol 1 and 20,
itl4 up to 500, gmin 1e-15 to 1e-10, rshunt 1e9 to 1e12, cshunt 1e-16 and 1e-15, KLU, bypass off,
a 20 ns step limit, ideal resistors in place of every rppd, plain capacitors in place of the
sensor's moving part, ideal bias currents, and 100 pF to 100 nF on the supply. Taking out any
one of several blocks (the comparator, the trim array, the drivers, the output buffers) or
moving the sample-and-hold to PH2 lets the failing run pass, and the same change makes another
run fail: no single device was isolated. Cause: not found. What helps: itl4 = 100 (the first
edges no longer fail) and an ideal supply (the plan's 1 ohm is left out; signoff/pending).
About a third of the slow-corner runs still stop; the rows they hide stay in signoff/pending.

**Loop and noise benches found no operating point at the slow corner.** Cause: the bias block's
zero-current state is also a DC solution, and gmin and source stepping failed between the two.
Fix: .nodeset initial guesses on the bias nodes (and on the OTA's IB node in the loop bench),
which start Newton in the running state, as the start-up circuit does in the chip.

**Nonlinearity 2.98 % FS at typical, 5.70 % at fast (linearity bench at 1.08 V, Cf = 1 pF).**
Cause: at 1.08 V the PMOS cascode bias (MB5, a 1/2 diode) leaves the cascodes M5/M6 about
0.11 V of drain-source voltage with the output at 0.65 V, so the OTA's gain falls to 48.5 dB at
typical and 38.5 dB at fast (tb/blocks/ota_tb.sp at vdd=1.08) and the +100 fF side, where OUTP
rises by 133 mV, compresses. A stronger MB5 (1/1, 2/1, 4/1, 8/1) starves the top sources at some
corners instead. Not fixed yet: the OTA needs a cascode bias that tracks the top sources'
headroom over supply and corner (signoff/pending).

## Output path and bias

**Comparator favoured its previous decision (cmp bench, all 8 decisions at +-0.5 and +-2 mV
wrong).** Cause: each latch output fed a NAND input directly, whose load depends on the NAND's
state. Fix: two inverters a side between the StrongARM and the SR latch: equal loads, no errors.

**Comparator output glitched near balance on a slow input ramp.** Cause: both latch outputs fall
together before separating and crossed a mid-rail inverter threshold. Fix: the first inverter is
skewed (threshold about 0.3 V); clean at all three corners.

**Plain beta multiplier spread 0.66x (slow) to 1.43x (fast).** Cause: n*UT*ln(K)/R rises with
temperature and with the rppd corner together. Fix: a Vgs/R2 branch, nearly flat over corners,
weighted 0.6 against 0.4: -11 % / +15 %.

**A supply ramp alone did not show the start-up circuit working.** Cause: the PMOS gates sit at
0 V while VDD rises, so the ramp starts the loop by itself. Fix: the startup bench adds a copy
held at zero current until 5 us; without the start-up circuit it stays off.

**Buffer A0 59 dB on the first cut.** Cause: NMOS Early voltage of 2.5-5 V even at L = 4 um.
Fix: second stage with L = 1 um driver and L = 4 um sink: 62 dB (0.08 % at unity gain).

## Logic and clocks

**vlnggen wrote a library named ".so".** Cause: it names the library after the first argument
ending in ".v"; the sources are .sv. Fix: mk/logic.mk builds in its own folder, takes either name
and fails when neither exists (vlnggen exits 0 even when Verilator fails).

**Verilator stopped on BADVLTPRAGMA.** Cause: a comment beginning "// Verilator's" is read as a
pragma. Fix: the comment was reworded.

**The logic bench passed with CALF and DONE stuck at 0.** Cause: d_cosim only prints a message
when its library fails to load (here an unreplaced $ROOT in an included file) and holds its outputs
at 0. Fix: scripts/ngrun.tcl reads included project files in with $ROOT replaced, as signoff
does, and the logic bench fails unless CALF and DONE both move.

**Failed checks printed "Error:" and the run still passed.** Cause: `\b` in a Tcl regular
expression is a backspace, not a word boundary. Fix: `\y` in scripts/ngrun.tcl and
scripts/post.tcl.

**Control sections did not run as written.** Cause: `>` and `<` are output redirection in
ngspice's control language, and .param values are not readable there. Fix: `gt`/`lt`, and
parameters carried in as voltages of DC sources.

**phases bench stopped with "timestep too small" at slow as PH2 rose.** Cause: not isolated;
rppd warnings (V(i1,c) above vmax) came before it. Fix: `.option rshunt=1e12` (1 pS on every
node); the gaps then agree with trapezoidal integration to 0.01 ns.

**Icarus bench started with X outputs.** Cause: rst_n was 0 in its declaration, so the
asynchronous reset saw no falling edge. Fix: the bench drives a falling edge; the reset test
starts rst_n unknown.

**A parameter given to scripts/ngrun.tcl had no effect (logic bench, mis = -170e-15).** Cause:
ngrun wrote the corner's .params above the deck, and the deck's own default came later and won.
Fix: ngrun writes them after the deck, as signoff does.

**The planted fault first caught nothing (signoff run, faults check).** Cause: it was aimed at
gain_pos, which already fails without it (its slow-corner run stops in ngspice), so no passing
item could turn into a failing one. Fix: it is aimed at main_typ, which passes; with the fault
main_typ reads about -100 % (faults check passed on the clean-clone CI run).

## Measurement procedures

**Samples on a step read the new level (synthetic cases).** Cause: generated times k*dt fell one
rounding step past the step times. Fix: times are rounded to their written form first.

**A window ending at the data's last time was refused.** Cause: start + n*period ran past the
last time by one rounding step. Fix: `mean` accepts window ends within 1e-9 of the span.

**inl_pct accepted points that all share one x.** Cause: the sum of squares about the mean is not
exactly 0 after rounding. Fix: test for a single distinct x value.

**A 3-period skip left filter lag in the gain (gain bench, design).** Cause: the output filter's
time constant is 5-11 us, so a step settles to 0.1 % only after about 7 periods. Fix: decks
print `skip_periods = 7`, which post.tcl takes in place of its default of 3.
