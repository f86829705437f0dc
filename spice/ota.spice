* ota: NMOS-input fully differential folded-cascode OTA of the charge amplifier.
*
* Ports: VDD VSS INP INN OUTP OUTN CMC IB
*   INP/INN  summing nodes (input common mode held at VCMI = 0.65 V by the CMFB)
*   OUTP     rises when INP rises (OUTP is on the INN device's folded branch)
*   CMC      common-mode control from the CMFB: the gate of every bottom current source
*   IB       5 uA sourced by the bias block, terminated here in the diode MB1; its voltage is
*            the bottom sources' gate voltage VBN, which the CMFB takes as its reference for CMC
*
* Currents (typical): tail 20 uA, PMOS sources about 17 uA each, folded branches about 7 uA
* each; bias branches 15 + 5 + 5 uA. About 70 uA from VDD (tb/blocks/ota_tb.sp; budget 120 uA).
* Open loop (2 pF a side, ideal CM loop): A0 64.4 dB typical, 62.0 slow, 65.7 fast; UGB 18 MHz;
* the plan asks 66 dB (docs/failures.md).
* Junction areas and perimeters follow the kit's finger layout (outer diffusions 0.34 um, shared
* ones 0.38 um), written out on each device.
.subckt ota VDD VSS INP INN OUTP OUTN CMC IB

* --- bias, from the 5 uA into IB ---
* MB1: diode, W/L = 4/4 at 5 uA: VBN about 0.37 V; L = 4u as every NMOS mirror here.
XMB1 IB IB VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MB2: 3x MB1 = 15 uA into the PMOS diode MB3 that sets the top sources.
XMB2 VBP IB VSS VSS sg13_lv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* MB3: PMOS diode at 15 uA, the top sources' W/L (16/2); at their lower drain voltage they carry
* about 15-17 uA each.
XMB3 VBP VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* MB4/MB5: 5 uA through a weak PMOS diode (1/2) sets the PMOS cascode gate about 0.8 V below
* VDD, leaving the top sources about 0.25-0.3 V of drain-source voltage at 1.2 V. At 1.08 V this
* bias leaves the cascodes only about 0.11 V with the output at 0.65 V, and the gain falls to
* 38-49 dB: not yet fixed (docs/failures.md, the nonlinearity row in signoff/pending).
XMB4 VCP IB VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB5 VCP VCP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MB6/MB7: 5 uA into a weak NMOS diode (1/3) sets the NMOS cascode gate about 0.6 V, leaving
* the bottom sources about 0.25-0.3 V (the output can go down to about 0.45 V).
XMB6 VCN VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB7 VCN VCN VSS VSS sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- input pair and tail ---
* M0: tail 20 uA = 4x MB1; drain near 0.4 V with the inputs at 0.65 V (0.32 V at slow).
XM0 TAIL IB VSS VSS sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* M1/M2: 10 uA each in weak inversion (gm about 280 uS) for UGB and thermal noise; L = 2u for
* output resistance at the fold nodes (L = 0.5u gave 49 dB); about 1 pF of gate on each summing
* node, 10 % of its 11 pF.
XM1 F1 INP TAIL VSS sg13_lv_nmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
XM2 F2 INN TAIL VSS sg13_lv_nmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* --- folded branches ---
* M3/M4: PMOS sources (10 uA for the pair + the branch current); L = 2u for output resistance.
XM3 F1 VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM4 F2 VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* M5/M6: PMOS cascodes; L = 2u for intrinsic gain, W = 16u keeps the fold pole near 70 MHz.
XM5 OUTN VCP F1 VDD sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM6 OUTP VCP F2 VDD sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* M7/M8: NMOS cascodes, L = 2u for intrinsic gain.
XM7 OUTN VCN S1 VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM8 OUTP VCN S2 VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* M9/M10: bottom sources, all steered by CMC (two devices a side, for a common-centroid
* layout). L = 4u for output resistance. W = 2.3u makes them carry the branch current at
* CMC = VBN, so that the proportional SC CMFB leaves the summing nodes within 2-5 mV of VCMI
* (W = 2u: 33 mV); all of the bottom current on CMC gives a common-mode loop gain of about 12.
XM9A S1 CMC VSS VSS sg13_lv_nmos w=2.3u l=4u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
XM9B S1 CMC VSS VSS sg13_lv_nmos w=2.3u l=4u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
XM10A S2 CMC VSS VSS sg13_lv_nmos w=2.3u l=4u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
XM10B S2 CMC VSS VSS sg13_lv_nmos w=2.3u l=4u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
.ends ota
