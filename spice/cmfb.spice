* cmfb: switched-capacitor common-mode feedback that senses the summing nodes (plan, R1).
*
* Ports: VDD VSS INP INN OUTP OUTN CMC VCMI VBN PH1E PH1EB PH2 PH2B
*   CS1/CS2 (fixed) couple the summing-node common mode (INP+INN)/2 onto CMC at all times, so
*   in phase 2 the OTA's common-mode loop holds the summing nodes at VCMI and the signal charge
*   lands on Cf alone. The refresh capacitors CR1/CR2 are charged to VCMI - VBN in phase 2 and
*   laid across CS1/CS2 in phase 1. No switch touches the summing nodes: in phase 1 the Cf reset
*   makes OUTP = INN and OUTN = INP, so the refresh capacitors meet the outputs instead, and
*   their switches open on PH1E, before the Cf reset opens, while the OTA still holds the
*   outputs. Steady state: CMC = VBN + (sensed common mode - VCMI).
*   VBN is the OTA's bottom-source gate voltage (its IB node): CMC = VBN gives the nominal
*   current in the steered half of the bottom sources.
* Switches: transmission gates, minimum length, 1 um: their nodes sit at 0.4-0.9 V and carry
* only the refresh charge. First cut: the plan's boosted NMOS switches (R4) replace them with
* the corners.
.subckt cmfb VDD VSS INP INN OUTP OUTN CMC VCMI VBN PH1E PH1EB PH2 PH2B
* CS: 250 fF each (12.9 um square), 2.5 % of the 10 pF on each summing node, so the feedback
* factor barely moves, and large against the 0.3 pF of OTA gate on CMC: the common-mode loop
* gain is about 12 (loop bench); 100 fF gave 5.5. Top plate on the summing node, bottom on CMC.
XCS1 INP CMC cap_cmim w=12.9u l=12.9u
XCS2 INN CMC cap_cmim w=12.9u l=12.9u
* CR: 250 fF each, equal to CS: CMC moves a good part of the way to its target each period at
* start-up.
XCR1 RA1 RB1 cap_cmim w=12.9u l=12.9u
XCR2 RA2 RB2 cap_cmim w=12.9u l=12.9u
* phase 1 (PH1E): across CS, through the outputs (= summing nodes while Cf is reset)
XS1N RA1 PH1E OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1P RA1 PH1EB OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2N RA2 PH1E OUTP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2P RA2 PH1EB OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3N RB1 PH1E CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3P RB1 PH1EB CMC VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4N RB2 PH1E CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4P RB2 PH1EB CMC VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* phase 2 (PH2): recharged to VCMI (sense side) and VBN (control side)
XS5N RA1 PH2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS5P RA1 PH2B VCMI VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS6N RA2 PH2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS6P RA2 PH2B VCMI VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS7N RB1 PH2 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS7P RB1 PH2B VBN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS8N RB2 PH2 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS8P RB2 PH2B VBN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cmfb
