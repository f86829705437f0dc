* cmfb: switched-capacitor common-mode feedback that senses the summing nodes (plan, R1).
*
* Ports: VDD VSS INP INN OUTP OUTN CMC VCMI VBP PH1E PH1EB PH2 PH2B
*   CS1/CS2 (fixed) couple the summing-node common mode (INP+INN)/2 onto CMC at all times, so
*   in phase 2 the OTA's common-mode loop holds the summing nodes at VCMI and the signal charge
*   lands on Cf alone. The refresh capacitors CR1/CR2 are charged to VCMI - VBP in phase 2 and
*   laid across CS1/CS2 in phase 1. No switch touches the summing nodes: in phase 1 the Cf reset
*   makes OUTP = INN and OUTN = INP, so the refresh capacitors meet the outputs instead, and
*   their switches open on PH1E, before the Cf reset opens, while the OTA still holds the
*   outputs. Steady state: CMC = VBP + (sensed common mode - VCMI).
*   VBP is the OTA's top-source mirror gate (spice/ota.spice): CMC steers the top sources, and
*   CMC = VBP gives their nominal current.
* Why the loop must be strong: the sensor puts its charge on INN alone, so half of it is common
* mode; whatever common mode the loop leaves on the summing nodes, times the difference between
* the capacitance on MASS and on the dummy side, lands on Cf as a differential error. A MEMS die
* adds capacitance on MASS that the dummy does not follow (the sensor envelope of
* tb/sensor.spice): the gain's change per picofarad of it is a row (tb/loop.sp imb_pct_pf).
* Switches: transmission gates, minimum length: their nodes sit at 0.65-1.05 V and carry only
* the refresh charge. Phase 1's (S1-S4) are 3 um: they settle CR within PH1E, which ends about
* 1 us into phase 1 since the Cf reset ends early (spice/phases.spice); at 1 um the slow corner
* gave R_on 27 + 55 kohm into 2 pF, 181 ns, 5.5 time constants in 1 us (tb/switches.sp, row
* switch_settling >= 6.9). Phase 2's (S5-S8) stay 1 um: PH2 is high for about 4.9 us. First cut:
* the plan's boosted NMOS switches (R4) replace them with the corners.
.subckt cmfb VDD VSS INP INN OUTP OUTN CMC VCMI VBP PH1E PH1EB PH2 PH2B
* CS: 2 pF each (36.45 um square), 12 % of the 16-17 pF on each summing node, so the feedback
* factor moves little, and large against the 2 pF of top-source gate on CMC: about two thirds of
* the sensed common mode reaches CMC. CMC is the loop's high-gain node (about 5600 from CMC to
* the output common mode at 100 Hz, extracted, fast), so the wiring's few femtofarads from CMC
* to nodes that follow the outputs (the outputs, nodes A and H of the CDS; tb/loop.sp) close a
* second loop inside the cell: it holds the gain from the summing nodes' common mode to the
* outputs' to about 2 CS / C(wiring). Extracted, at fast, 1 pF read imb_pct_pf = -0.024 % a pF;
* 250 fF on the schematic (no wiring) -0.016 at typ; 2 pF: -0.011 / -0.013 / -0.016 (slow / typ
* / fast, extracted).
* A leakage into CMC (about 0.5 nA at fast, 85 C) ramps the summing nodes' common mode by
* I*t/(2 CS) in each phase: 1.1 mV over phase 2 at fast with 1 pF, 4.2 mV with 250 fF. Top plate
* on the summing node, bottom on CMC.
XCS1 INP CMC cap_cmim w=36.45u l=36.45u
XCS2 INN CMC cap_cmim w=36.45u l=36.45u
* CR: 2 pF each, equal to CS: each period moves CMC about 40 % of the way to its target (2 CR
* against 2 CS plus the 2 pF of gate), as the first cut's 250 fF did against its 0.3 pF of
* bottom-source gate.
XCR1 RA1 RB1 cap_cmim w=36.45u l=36.45u
XCR2 RA2 RB2 cap_cmim w=36.45u l=36.45u
* phase 1 (PH1E): across CS, through the outputs (= summing nodes while Cf is reset)
XS1N RA1 PH1E OUTN VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XS1P RA1 PH1EB OUTN VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XS2N RA2 PH1E OUTP VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XS2P RA2 PH1EB OUTP VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XS3N RB1 PH1E CMC VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XS3P RB1 PH1EB CMC VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XS4N RB2 PH1E CMC VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XS4P RB2 PH1EB CMC VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* phase 2 (PH2): recharged to VCMI (sense side) and VBP (control side)
XS5N RA1 PH2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS5P RA1 PH2B VCMI VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS6N RA2 PH2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS6P RA2 PH2B VCMI VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS7N RB1 PH2 VBP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS7P RB1 PH2B VBP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS8N RB2 PH2 VBP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS8P RB2 PH2B VBP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cmfb
