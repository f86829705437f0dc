* ota: NMOS-input fully differential folded-cascode OTA of the charge amplifier.
*
* Ports: VDD VSS INP INN OUTP OUTN CMC IB VBP
*   INP/INN  summing nodes (input common mode held at VCMI = 0.65 V by the CMFB)
*   OUTP     rises when INP rises (OUTP is on the INN device's folded branch)
*   CMC      common-mode control from the CMFB: the gate of both PMOS top sources M3/M4
*   IB       5 uA sourced by the bias block, terminated here in the diode MB1; its voltage VBN
*            is the gate of the bottom sources
*   VBP      the top sources' mirror gate (the diode MB3, out as a port): the CMFB's reference
*            for CMC, so that CMC = VBP gives the nominal top-source current
* Common mode. The CMFB steers the top sources, not the bottom ones: at 15.5 uA each in weak
* inversion they have several times the transconductance of the 3.7 uA bottom sources, and
* CMC's gain to the output common mode is about 5800 at 100 Hz against about 870 (schematic,
* typ, frozen phase 2; hand-made ac runs of tb/loop.sp's circuit, 2026-12-25). The loop bench's
* cm_loop_100 is the summing nodes' common-mode loop gain (the first cut, on the bottom sources:
* 4.9-6.1 at 1 kHz extracted, and a gain change of -0.05 to -0.07 % a picofarad more on MASS).
*
* Headroom. In phase 2 OUTN stays at 0.65 V and OUTP alone carries the signal, up to 0.65 +- 0.14
* V; at VDD = 1.08 V that leaves 0.29 V for the PMOS top source and cascode together. Both are
* therefore wide and in weak inversion (Vdsat about 0.11-0.13 V), and the cascode gate VCP comes
* from a self-cascode (MB8 under the diode MB5, both gated by VCP) whose MB5 runs at the
* cascodes' current density: the fold node sits where MB8's drain sits, VDD - n*UT*ln(S5/S8),
* about 0.11 V at -40 C, 0.13 V at 27 C and 0.15 V at 85 C below VDD, rising with temperature as
* the top sources' saturation voltage does, and it follows the cascodes' Vgs over process. The
* rest of the supply goes to the cascodes.
* Currents. The top sources' current is mirrored from MB2/MB3, and the branch current (top
* minus half the tail) is the small difference of two mirrored currents that the bottom sources
* must carry at CMC = VBP: MB9 holds MB3 at the top sources' drain voltage and MB10 holds MB2 at
* MB1's drain voltage (its gate from the replica stack MB12-MB14), so both mirrors copy within
* about 1 % at every corner. The cascode biases hang from VCP, which needs only IB, so the bias
* has no state without current.
* Typical at 1.2 V: tail 23.5 uA, top sources 15.5 uA each, branches 3.7 uA each, bias
* 5 + 5 + 2.5 + 5 + 5 uA; about 54 uA from VDD. Figures (schematic, tb/blocks/ota_tb.sp):
* runs/ota.txt.
* Junction areas and perimeters follow the kit's finger layout (outer diffusions 0.34 um, shared
* ones 0.38 um), written out on each device.
.subckt ota VDD VSS INP INN OUTP OUTN CMC IB VBP

* --- bias, from the 5 uA into IB ---
* MB1: diode, W/L = 4/4 at 5 uA: VBN about 0.37 V; L = 4u as every NMOS mirror here.
XMB1 IB IB VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* VCP: MB4 sinks 2.5 uA (half of MB1) through the self-cascode MB5 over MB8. MB5: 96/1 at 2.5 uA,
* the cascodes' density (M5/M6 128/1 at 3.7 uA), so that the fold node sits at MB8's drain.
* MB8: 3.5/1 sets the top sources' drain-source voltage: 3u gave 0.14 V at typ and left the
* cascodes 5 mV at ff/85 C/1.08 V at the top of the swing, 4u gave 0.12 V and left the top
* sources 0 mV there; 3.5u splits it (tb/blocks/ota_tb.sp hr_m4_mv, hr_m6_mv).
XMB4 VCP IB VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB5 VCP VCP X VDD sg13_lv_pmos w=96u l=1u ng=6 as=23.04p ad=18.24p ps=130.88u pd=98.28u
XMB8 X VCP VDD VDD sg13_lv_pmos w=3.5u l=1u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
* VBP: MB2 (= MB1, 5 uA) through its cascode MB10 and MB3's cascode MB9 into MB3, the top
* sources' diode (32/1 in two 16u fingers, a third of M3/M4's six: 15 uA each).
* MB9: 64/1 with gate VCP holds MB3's drain near the fold node (0.10 V from VDD where M3/M4 have
* 0.13 V): M3 carries 3.09-3.10 x MB3 at every corner.
* MB10: 20/2, the input devices' density at 5 uA; its gate VCS = VBN + its own Vgs from the
* replica stack, so that MB2's drain Z sits at VBN like MB1's: 4.98-5.02 uA over the corners
* (with its drain at VBP, 0.6-0.8 V, MB2 moved by -4..+4 % and CMC by 21 mV).
XMB2 Z IB VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB10 VBP VCS Z VSS sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMB9 VBP VCP Y VDD sg13_lv_pmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XMB3 Y VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
* Replica stack for VCS: MB12 (gate VCP, a copy of MB8 at twice its width: about 5 uA) into
* MB13 (= MB10) over MB14 (= MB1).
XMB12 VCS VCP VDD VDD sg13_lv_pmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMB13 VCS VCS W VSS sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMB14 W W VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MB6/MB7: about 5 uA (MB6, gate VCP, twice MB8) into a weak NMOS diode (1/3) sets the NMOS
* cascode gate at 0.50-0.55 V, leaving the bottom sources 0.19-0.27 V (ss..ff): at OUTP = 0.51 V
* the cascodes keep 90-220 mV and the bottom sources 43-56 mV above saturation (1/4 gave 50 and
* 95 mV at ff, 195 and 67 mV at ss).
XMB6 VCN VCP VDD VDD sg13_lv_pmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMB7 VCN VCN VSS VSS sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- input pair and tail ---
* M0: tail 23.5 uA (4x MB1 drawn, 4.7x carried, the same at every corner); drain near
* 0.4 V with the inputs at 0.65 V (0.33 V at slow).
XM0 TAIL IB VSS VSS sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* M1/M2: 11.7 uA each in weak inversion (gm about 265 uS) for UGB and thermal noise; L = 2u for
* output resistance at the fold nodes (L = 0.5u gave 49 dB); about 1 pF of gate on each summing
* node, 10 % of its 11 pF.
XM1 F1 INP TAIL VSS sg13_lv_nmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
XM2 F2 INN TAIL VSS sg13_lv_nmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* --- folded branches ---
* M3/M4: PMOS sources, 15.5 uA (11.7 for the pair + the branch). 96/1 in six 16u fingers: weak
* inversion, Vdsat 0.12-0.14 V against 0.21 V at the former 16/2; their drains sit 0.11-0.15 V
* below VDD (the self-cascode above). Gates on CMC: the CMFB's steered devices, with 2 x 96 um2
* of gate (about 2 pF) on CMC against the CMFB's two 2 pF sense capacitors.
XM3 F1 CMC VDD VDD sg13_lv_pmos w=96u l=1u ng=6 as=23.04p ad=18.24p ps=130.88u pd=98.28u
XM4 F2 CMC VDD VDD sg13_lv_pmos w=96u l=1u ng=6 as=23.04p ad=18.24p ps=130.88u pd=98.28u
* M5/M6: PMOS cascodes at 3.7 uA, 128/1 in eight fingers: deep weak inversion (Vdsat about 0.11
* V at 27 C) so that they keep some gain with 0.14-0.16 V at the top of the swing; L = 1u keeps
* more gm/gds than 2u at Vds = 0.12-0.15 V.
XM5 OUTN VCP F1 VDD sg13_lv_pmos w=128u l=1u ng=8 as=29.12p ad=24.32p ps=163.64u pd=131.04u
XM6 OUTP VCP F2 VDD sg13_lv_pmos w=128u l=1u ng=8 as=29.12p ad=24.32p ps=163.64u pd=131.04u
* M7/M8: NMOS cascodes, L = 2u for intrinsic gain.
XM7 OUTN VCN S1 VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM8 OUTP VCN S2 VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* M9/M10: bottom sources on VBN (two devices a side, for a common-centroid layout). L = 4u for
* output resistance. W = 1.75u makes them carry the 3.7 uA branch with the top sources at
* CMC = VBP: cmc_minus_vbp_mv of tb/blocks/ota_tb.sp within +-1 mV at every corner
* (runs/ota.txt), so that the proportional SC CMFB leaves the summing nodes near VCMI. (Sized
* when CMC steered them, for cmc_minus_vbn_mv within +-5 mV: 1.7u gave 3.1, 7.0, -0.7 mV and
* 1.8u -2.6, 2.0, -7.1 mV at typ, slow, fast.)
XM9A S1 IB VSS VSS sg13_lv_nmos w=1.75u l=4u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
XM9B S1 IB VSS VSS sg13_lv_nmos w=1.75u l=4u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
XM10A S2 IB VSS VSS sg13_lv_nmos w=1.75u l=4u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
XM10B S2 IB VSS VSS sg13_lv_nmos w=1.75u l=4u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
.ends ota
