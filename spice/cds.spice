* cds: correlated double sampling of the charge amplifier's outputs, with sample-and-hold.
*
* Ports: VDD VSS OUTP OUTN HP HN VCMO PH1E PH1EB PH2S PH2SB
*   Phase 1: node A (AP/AN) is held at VCMO while PH1E is high; when PH1E falls, CAZ stores
*   the reset level of the OTA output, offset and 1/f noise included, shifted to VCMO.
*   Phase 2: A follows OUTP - OUTP(reset); PH2S joins A to CH only once the amplifier has
*   settled (R3) and opens before the next reset, so HP/HN hold the difference.
*   Path gain CAZ / (CAZ + C on node A): the switches' junctions and wiring on A are about
*   10 fF, 0.25 % of CAZ, against the plan's 1 %.
* Switches: transmission gates, 1 um, minimum length, first cut (R4: boosted NMOS switches come
* with the corners). Charge injection is common to both sides to first order.
.subckt cds VDD VSS OUTP OUTN HP HN VCMO PH1E PH1EB PH2S PH2SB
* CAZ: 4 pF per side (51.6 um square), the plan's minimum: kT/C and the path gain.
* Top plate on the floating node A, bottom plate on the OTA output (low impedance).
XCAZP AP OUTP cap_cmim w=51.6u l=51.6u
XCAZN AN OUTN cap_cmim w=51.6u l=51.6u
* A reset to VCMO on PH1E
XRPN AP PH1E VCMO VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRPP AP PH1EB VCMO VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRNN AN PH1E VCMO VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRNP AN PH1EB VCMO VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sample-and-hold on PH2S: R_on about 5 kohm at typical, R_on*CH = 2.5 ns
XHPN AP PH2S HP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHPP AP PH2SB HP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHNN AN PH2S HN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHNP AN PH2SB HN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* CH: 0.5 pF = CAZ/8 (18.2 um square): the held value keeps 1/9 of the last period (memory).
XCHP HP VSS cap_cmim w=18.2u l=18.2u
XCHN HN VSS cap_cmim w=18.2u l=18.2u
.ends cds
