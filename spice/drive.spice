* drive: the electrode drivers of the half-bridge (polarity of R2).
*
* Ports: VDD VSS E1 E2 PH2 PH2B VEXH VEXL
*   Outside phase 2: E1 = VEXH, E2 = VEXL. In phase 2: E1 = VEXL, E2 = VEXH (steps of -Vp and
*   +Vp), so MASS receives -(C1 - C2)*Vp and OUTP rises for C1 > C2.
*   Vp = VEXH - VEXL comes from the reference inputs, never from VDD.
* Switches: transmission gates (allowed at VEXH = 0.9 V and VEXL = 0.3 V by the plan).
* Sizing: each electrode carries 5 pF of sensor plus 1 pF of pad; with the 1 kohm reference
* source and about 300 ohm of switch the electrode settles as 8 ns, 0.1 % within 60 ns, far
* inside the plan's 0.5 us.
.subckt drive VDD VSS E1 E2 PH2 PH2B VEXH VEXL
XE1HN E1 PH2B VEXH VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XE1HP E1 PH2 VEXH VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XE1LN E1 PH2 VEXL VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XE1LP E1 PH2B VEXL VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XE2HN E2 PH2 VEXH VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XE2HP E2 PH2B VEXH VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XE2LN E2 PH2B VEXL VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XE2LP E2 PH2 VEXL VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends drive
