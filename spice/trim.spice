* trim: the calibration array on MASS: a sign bit and five magnitude bits of 10 fF cap_cmim
* units (1, 2, 4, 8, 16 separate instances), each bit with its own bottom-plate driver.
*
* Ports: VDD VSS MASS T5 T4 T3 T2 T1 T0 PH2 PH2B VEXH VEXL
*   Top plates on MASS (the summing node), bottom plates on the bit's driver output Dk.
*   An enabled unit steps its bottom plate by Vp at PH2 rising, like E2 when T5 = 1 (cancels
*   C1 > C2) and like E1 when T5 = 0: Dk = VEXH when Tk & (T5 ? PH2 : !PH2), else VEXL.
*   A disabled unit sits at VEXL in both phases (static: it injects nothing).
*   One step cancels 10 fF of C1 - C2 at typical: the drawn array as extracted reaches +-311 fF
*   at typ, +-340 fF at slow and +-283 fF at fast (cap_cmim's corners; tb/trim.sp, signoff run
*   of signoff/trim.toml, 2026-12-25).
* Unit: 10 fF = a 2.465 um square cap_cmim (1.5 fF/um2 * 6.08 um2 + 0.04 fF/um * 9.86 um =
* 9.51 fF at typical) and about 0.5 fF of its drawn wiring between its driver net Dk and MASS
* (layout/trim.tcl). As 2.53 um squares, with 10.0 fF of device alone, the extracted array's
* step read 10.50 fF at typ (tb/trim.sp, signoff run of signoff/trim.toml, 2026-12-25). It
* scales with cap_cmim like Cf, so the residual in output volts tracks the gain.
* The logic's smallest nmos are 0.6 um (the inverters' and the multiplexer's, 0.5 um before
* the layout): the kit's generator draws a one-finger nmos under 0.6 um wide with its source
* and drain Metal2 0.105 um from its gate's (M2.b asks 0.21 um).
.subckt trim VDD VSS MASS T5 T4 T3 T2 T1 T0 PH2 PH2B VEXH VEXL
* --- sign select: S = T5 ? PH2 : PH2B (transmission-gate mux), then two inverters; nmos 0.6 um
*     for the generator's Metal2 spacing (above) ---
XIT5P t5b T5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT5N t5b T5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM1N sm T5 PH2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM1P sm t5b PH2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2N sm t5b PH2B VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2P sm T5 PH2B VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIS1P smb sm VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIS1N smb sm VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIS2P s smb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIS2N s smb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* --- bit 0: 1 unit; hb0 = NAND(T0, s), h0 = NOT hb0; driver 1u/2u for 10 fF + wiring ---
XN0P1 hb0 T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN0P2 hb0 s VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN0N1 hb0 T0 x0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN0N2 x0 s VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI0P h0 hb0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI0N h0 hb0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XH0N D0 h0 VEXH VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XH0P D0 hb0 VEXH VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL0N D0 hb0 VEXL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL0P D0 h0 VEXL VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC0_0 MASS D0 cap_cmim w=2.465u l=2.465u
* --- bit 1: 2 units; hb1 = NAND(T1, s), h1 = NOT hb1; driver 1u/2u for 20 fF + wiring ---
XN1P1 hb1 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1P2 hb1 s VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1N1 hb1 T1 x1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1N2 x1 s VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1P h1 hb1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N h1 hb1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XH1N D1 h1 VEXH VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XH1P D1 hb1 VEXH VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL1N D1 hb1 VEXL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL1P D1 h1 VEXL VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1_0 MASS D1 cap_cmim w=2.465u l=2.465u
XC1_1 MASS D1 cap_cmim w=2.465u l=2.465u
* --- bit 2: 4 units; hb2 = NAND(T2, s), h2 = NOT hb2; driver 1u/2u for 40 fF + wiring ---
XN2P1 hb2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2P2 hb2 s VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2N1 hb2 T2 x2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2N2 x2 s VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2P h2 hb2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2N h2 hb2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XH2N D2 h2 VEXH VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XH2P D2 hb2 VEXH VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2N D2 hb2 VEXL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2P D2 h2 VEXL VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2_0 MASS D2 cap_cmim w=2.465u l=2.465u
XC2_1 MASS D2 cap_cmim w=2.465u l=2.465u
XC2_2 MASS D2 cap_cmim w=2.465u l=2.465u
XC2_3 MASS D2 cap_cmim w=2.465u l=2.465u
* --- bit 3: 8 units; hb3 = NAND(T3, s), h3 = NOT hb3; driver 2u/4u for 80 fF + wiring ---
XN3P1 hb3 T3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3P2 hb3 s VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3N1 hb3 T3 x3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3N2 x3 s VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3P h3 hb3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3N h3 hb3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XH3N D3 h3 VEXH VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XH3P D3 hb3 VEXH VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL3N D3 hb3 VEXL VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3P D3 h3 VEXL VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC3_0 MASS D3 cap_cmim w=2.465u l=2.465u
XC3_1 MASS D3 cap_cmim w=2.465u l=2.465u
XC3_2 MASS D3 cap_cmim w=2.465u l=2.465u
XC3_3 MASS D3 cap_cmim w=2.465u l=2.465u
XC3_4 MASS D3 cap_cmim w=2.465u l=2.465u
XC3_5 MASS D3 cap_cmim w=2.465u l=2.465u
XC3_6 MASS D3 cap_cmim w=2.465u l=2.465u
XC3_7 MASS D3 cap_cmim w=2.465u l=2.465u
* --- bit 4: 16 units; hb4 = NAND(T4, s), h4 = NOT hb4; driver 4u/8u for 160 fF + wiring ---
XN4P1 hb4 T4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN4P2 hb4 s VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN4N1 hb4 T4 x4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN4N2 x4 s VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI4P h4 hb4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI4N h4 hb4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XH4N D4 h4 VEXH VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XH4P D4 hb4 VEXH VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL4N D4 hb4 VEXL VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL4P D4 h4 VEXL VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XC4_0 MASS D4 cap_cmim w=2.465u l=2.465u
XC4_1 MASS D4 cap_cmim w=2.465u l=2.465u
XC4_2 MASS D4 cap_cmim w=2.465u l=2.465u
XC4_3 MASS D4 cap_cmim w=2.465u l=2.465u
XC4_4 MASS D4 cap_cmim w=2.465u l=2.465u
XC4_5 MASS D4 cap_cmim w=2.465u l=2.465u
XC4_6 MASS D4 cap_cmim w=2.465u l=2.465u
XC4_7 MASS D4 cap_cmim w=2.465u l=2.465u
XC4_8 MASS D4 cap_cmim w=2.465u l=2.465u
XC4_9 MASS D4 cap_cmim w=2.465u l=2.465u
XC4_10 MASS D4 cap_cmim w=2.465u l=2.465u
XC4_11 MASS D4 cap_cmim w=2.465u l=2.465u
XC4_12 MASS D4 cap_cmim w=2.465u l=2.465u
XC4_13 MASS D4 cap_cmim w=2.465u l=2.465u
XC4_14 MASS D4 cap_cmim w=2.465u l=2.465u
XC4_15 MASS D4 cap_cmim w=2.465u l=2.465u
.ends trim
