* ota: NMOS-input fully differential folded-cascode OTA of the charge amplifier.
*
* Ports: VDD VSS INP INN OUTP OUTN CMC IB VBN
*   INP/INN  summing nodes (input common mode held at VCMI = 0.65 V by the CMFB)
*   OUTP     rises when INP rises (OUTP is on the INN device's folded branch)
*   CMC      common-mode control from the CMFB: half of each bottom current source
*   IB       5 uA sourced by the bias block, terminated here in the diode MB1; its voltage is
*            the bottom sources' gate voltage VBN, which the CMFB takes as its reference for CMC
*
* Currents (typical): tail 20 uA, PMOS sources 15 uA each, folded branches 5 uA each;
* bias branches 15 + 5 + 5 uA. About 55 uA from VDD with IB (budget 120 uA).
* Junction areas: one finger as = ad = w*0.34u, ps = pd = 2*(w+0.34u); ng = 2 with a shared
* drain: ad = w/2*0.38u, pd = w/2+0.38u... written out per device below.
.subckt ota VDD VSS INP INN OUTP OUTN CMC IB

* --- bias, from the 5 uA into IB ---
* MB1: diode, W/L = 2/2 at 5 uA: IB about 0.33 V; long L so the mirrors copy well.
XMB1 IB IB VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MB2: 3x MB1 = 15 uA into the PMOS diode MB3 that sets the top sources.
XMB2 VBP IB VSS VSS sg13_lv_nmos w=12u l=4u ng=2 as=2.28p ad=2.28p ps=12.76u pd=12.76u
* MB3: PMOS diode, same W/L as the top sources (15 uA each).
XMB3 VBP VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=3.04p ad=3.04p ps=16.76u pd=16.76u
* MB4/MB5: 5 uA through a weak PMOS diode sets the PMOS cascode gate about 0.65 V below VDD,
* leaving the top sources about 0.2 V of drain-source voltage.
XMB4 VCP IB VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB5 VCP VCP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MB6/MB7: 5 uA into a weak NMOS diode sets the NMOS cascode gate about 0.5 V, leaving the
* bottom sources about 0.2 V.
XMB6 VCN VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB7 VCN VCN VSS VSS sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- input pair and tail ---
* M0: tail 20 uA = 4x MB1; drain near 0.4 V with the inputs at 0.65 V.
XM0 TAIL IB VSS VSS sg13_lv_nmos w=16u l=4u ng=2 as=3.04p ad=3.04p ps=16.76u pd=16.76u
* M1/M2: 10 uA each in weak inversion (gm about 300 uS) for UGB and thermal noise;
* L = 0.5u keeps the fold-node capacitance low (the output resistance is the cascodes').
XM1 F1 INP TAIL VSS sg13_lv_nmos w=48u l=2u ng=4 as=9.12p ad=4.56p ps=50.7u pd=25.5u
XM2 F2 INN TAIL VSS sg13_lv_nmos w=48u l=2u ng=4 as=9.12p ad=4.56p ps=50.7u pd=25.5u

* --- folded branches ---
* M3/M4: PMOS sources, 15 uA each (10 uA for the pair + 5 uA for the branch).
XM3 F1 VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XM4 F2 VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=3.04p ad=3.04p ps=16.76u pd=16.76u
* M5/M6: PMOS cascodes, 5 uA each; L = 0.5u for output resistance without slow fold poles.
XM5 OUTN VCP F1 VDD sg13_lv_pmos w=16u l=2u ng=2 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XM6 OUTP VCP F2 VDD sg13_lv_pmos w=16u l=2u ng=2 as=3.04p ad=3.04p ps=16.76u pd=16.76u
* M7/M8: NMOS cascodes.
XM7 OUTN VCN S1 VSS sg13_lv_nmos w=8u l=2u ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u
XM8 OUTP VCN S2 VSS sg13_lv_nmos w=8u l=2u ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u
* M9/M10: bottom sources, half fixed (VBN) and half steered by CMC: 2.5 + 2.5 uA each side.
* Long L for output resistance (A0 >= 66 dB) and matching to MB1.
XM9A S1 CMC VSS VSS sg13_lv_nmos w=2.3u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9B S1 CMC VSS VSS sg13_lv_nmos w=2.3u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10A S2 CMC VSS VSS sg13_lv_nmos w=2.3u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10B S2 CMC VSS VSS sg13_lv_nmos w=2.3u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ota
