* cds: correlated double sampling of the charge amplifier's outputs, with sample-and-hold.
*
* Ports: VDD VSS OUTP OUTN HP HN VCMO PHAZ PHAZB PH2S PH2SB
*   Phase 1: node A (AP/AN) is held at VCMO while PHAZ is high. PH1 (the Cf reset) opens about
*   1 us into phase 1 and PHAZ falls at its end, about 4 us later at 100 kHz (spice/phases.spice),
*   after the charge amplifier has settled from the reset (tb/core.sp az_settle_pct, row
*   az_settle of signoff/core.toml), so CAZ stores the reset level of the OTA output with the
*   offset, the 1/f noise, and the reset switch's kT/C and charge injection on Cf all included,
*   shifted to VCMO: the phase-2 sample minus it cancels all of them. At 250 kHz the auto-zero
*   gets about 0.93 us of that settling (its stretch rows say what that leaves).
*   Phase 2: A follows OUTP - OUTP(reset); PH2S joins A to CH only once the amplifier has
*   settled (R3) and opens before the next reset, so HP/HN hold the difference.
*   Path gain CAZ / (CAZ + C on node A): the switches' junctions are a few fF; the drawn core's
*   wiring adds about 15 fF from each node A to VSS and 5 fF from AP to AN (extracted,
*   layout/core.tcl), about 0.5 % of CAZ against the plan's 1 %.
* Switches: transmission gates, minimum length. The plan's boosted NMOS switches (R4) are not
* needed at 100 kHz: each switch's settling at ss, -40 C, 1.08 V is printed by tb/switches.sp
* (design review F6). Charge injection is common to both sides to first order.
.subckt cds VDD VSS OUTP OUTN HP HN VCMO PHAZ PHAZB PH2S PH2SB
* CAZ: 4 pF per side, the plan's minimum: kT/C and the path gain. Each side is four 1 pF units
* (25.77 um square, the Cf unit of spice/feedback.spice; 4.001 pF against the 4.002 pF of one
* 51.6 um square): the kit's cap_cmim is drawn up to 30 um a side, the layout sets the units of
* both sides in a common-centroid array, and separate instances (not m=) each get their own
* mismatch draw. Top plate on the floating node A, bottom plate on the OTA output (low
* impedance).
XCAZP1 AP OUTP cap_cmim w=25.77u l=25.77u
XCAZP2 AP OUTP cap_cmim w=25.77u l=25.77u
XCAZP3 AP OUTP cap_cmim w=25.77u l=25.77u
XCAZP4 AP OUTP cap_cmim w=25.77u l=25.77u
XCAZN1 AN OUTN cap_cmim w=25.77u l=25.77u
XCAZN2 AN OUTN cap_cmim w=25.77u l=25.77u
XCAZN3 AN OUTN cap_cmim w=25.77u l=25.77u
XCAZN4 AN OUTN cap_cmim w=25.77u l=25.77u
* A reset to VCMO on PHAZ: 3 um transmission gates. At ss, -40 C, 1.08 V both devices are near
* threshold at 0.55 V: a 1 um gate had 184 kohm into the 4.4 pF on A, 6.2 time constants in the
* 5 us window at 100 kHz (0.1 % settling needs 6.9) and 2.5 at 250 kHz (tb/switches.sp). At
* 3 um it is no longer the slowest switch: the least over all switches at slow is 29.0 time
* constants at 100 kHz and 10.1 at 250 kHz (switch_settling, signoff run of 2026-12-23). Their injection when PHAZ falls is stored on CAZ, equal on both sides
* to first order (about 1.5 fC, 0.35 mV common mode on 4.4 pF).
XRPN AP PHAZ VCMO VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRPP AP PHAZB VCMO VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRNN AN PHAZ VCMO VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRNP AN PHAZB VCMO VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* sample-and-hold on PH2S: R_on about 5 kohm at typical, R_on*CH = 2.5 ns
XHPN AP PH2S HP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHPP AP PH2SB HP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHNN AN PH2S HN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHNP AN PH2SB HN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* CH: 0.5 pF = CAZ/8 (18.2 um square): the held value keeps 1/9 of the last period (memory).
XCHP HP VSS cap_cmim w=18.2u l=18.2u
XCHN HN VSS cap_cmim w=18.2u l=18.2u
.ends cds
