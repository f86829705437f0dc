* feedback: the charge amplifier's two Cf arrays, their selection, the phase-1 reset switches
* and the 10 pF dummy on INP.
*
* Ports: VDD VSS INP INN OUTP OUTN CF1 CF0 CALF PH1 PH1B
*   Cf from OUTP to INN and from OUTN to INP (OUTP rises for C1 > C2, R2).
*   Code table (CALF = 0):  CF1 CF0 = 00: 1 pF   01: 2 pF   10: 4 pF   11: 4 pF (spare code)
*   CALF = 1 forces 1 pF (calibration), whatever CF1 CF0.
*   Units: A 1 pF (always in), B 1 pF (selB = (CF1 | CF0) & !CALF), C 2 pF as two 1 pF units
*   (selC = CF1 & !CALF). An unselected unit has its bottom plate on the summing node, so it
*   holds no charge and adds only switch junctions to that node ("held reset").
*   Top plates on the summing nodes, bottom plates on the output side.
*   PH1 closes the reset switches (Cf shorted, the OTA in unity feedback).
* Unit: 1 pF = 25.77 um square (1.5 fF/um2 * 664 um2 + 0.04 fF/um * 103 um at typical).
.subckt feedback VDD VSS INP INN OUTP OUTN CF1 CF0 CALF PH1 PH1B
* --- decode, static CMOS, small devices (static pins); the NMOS 1 um wide, not the 0.5 um
* minimum: the kit generator's 0.5 um finger, drawn one finger a cell with its gate contact
* on top, has its gate pad 0.155 um from its drain and source Metal2 (M2.b: 0.21 um) ---
* n01 = NOR(CF1, CF0)
XD1P1 d1 CF1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1P2 n01 CF0 d1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1N1 n01 CF1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1N2 n01 CF0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* selB = NOR(n01, CALF)
XD2P1 d2 n01 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2P2 selB CALF d2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2N1 selB n01 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2N2 selB CALF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cf1b = NOT CF1; selC = NOR(cf1b, CALF)
XD3P cf1b CF1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3N cf1b CF1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD4P1 d4 cf1b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD4P2 selC CALF d4 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD4N1 selC cf1b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD4N2 selC CALF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* complements
XD5P selBb selB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD5N selBb selB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD6P selCb selC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD6N selCb selC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- side N: Cf from OUTP to INN ---
* A, the unit always in, is 25.55 um square, 17 fF less than the others: the drawn block adds
* about 17 fF to every code's Cf, the same at each corner (wiring from the output to its summing
* node, and the unselected units' switches and bottom plates; tb/feedback.sp on the extraction,
* signoff run of signoff/feedback.toml, 2026-12-25: with A at 25.77 um, Cf at code 00 read
* 1.0173 / 1.1167 / 0.9179 pF against units of 1.0003 / 1.0996 / 0.9008 at typ / slow / fast,
* +1.7-1.9 %, and 4.0206 pF at code 10, +0.48 %). With A smaller by that, every code's drawn Cf
* is its units' value.
XCAN INN OUTP cap_cmim w=25.55u l=25.55u
XCBN INN BBN cap_cmim w=25.77u l=25.77u
XCC1N INN BCN cap_cmim w=25.77u l=25.77u
XCC2N INN BCN cap_cmim w=25.77u l=25.77u
* selection switches: static, 4 um, R_on about 1 kohm in series with 1-2 pF (ns). The 8 um
* switches of the C units in one finger, not two: each finger's drain and source stubs and its
* neighbour add capacitance from the output to the unit's bottom plate, which adds to Cf
* while the unit is unselected (the layout, layout/feedback.tcl)
XSBON BBN selB OUTP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSBOP BBN selBb OUTP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSBIN BBN selBb INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSBIP BBN selB INN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSCON BCN selC OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSCOP BCN selCb OUTP VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSCIN BCN selCb INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSCIP BCN selC INN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset: 20 um transmission gate; with about 11 pF of MASS on INN its R_on*C must stay well
* below the phase-1 loop's crossover (R7). Its drain-source capacitance adds straight to Cf:
* the NMOS in one 20 um finger, its substrate tap run up beside it (at most 20 um from every
* part of it, LU.b; layout/draw.tcl), and the PMOS in two 10 um fingers (at most 20 um from
* their n-well tap, LU.a), not four fingers, which read 6.4 fF against 3.4 fF for the NMOS alone
* (extracted by Magic from the drawing of layout/draw.tcl). Closed at VCMI, the gate reads
* 246 / 1269 / 83 ohm at typ / slow / fast (tb/feedback.sp, schematic, 2026-12-25; 323 ohm at
* typ with four fingers each: the models' per-finger width).
XRN INN PH1 OUTP VSS sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XRP INN PH1B OUTP VDD sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* --- side P: Cf from OUTN to INP, the same ---
XCAP INP OUTN cap_cmim w=25.55u l=25.55u
XCBP INP BBP cap_cmim w=25.77u l=25.77u
XCC1P INP BCP cap_cmim w=25.77u l=25.77u
XCC2P INP BCP cap_cmim w=25.77u l=25.77u
XSBOPN BBP selB OUTN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSBOPP BBP selBb OUTN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSBIPN BBP selBb INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSBIPP BBP selB INP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSCOPN BCP selC OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSCOPP BCP selCb OUTN VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSCIPN BCP selCb INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSCIPP BCP selC INP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRPN INP PH1 OUTN VSS sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XRPP INP PH1B OUTN VDD sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* --- dummy: 10 pF on INP in two 5 pF devices (57.7 um square), bottom plates on VSS. It
* matches the 10 pF of C1 + C2 on MASS, so both halves have the same feedback factor.
XCD1 INP VSS cap_cmim w=57.7u l=57.7u
XCD2 INP VSS cap_cmim w=57.7u l=57.7u
.ends feedback
