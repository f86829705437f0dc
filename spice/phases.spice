* phases: clock-phase generator of Rocap (CLK high is phase 1).
*
* Ports: VDD VSS; CLK the 100 kHz clock ({fclk}); IB 5 uA sourced by the bias block, ending in
* the diode MB; outputs PH1 PH1E PHAZ PH2 PH2S PH2E STB and the complements PH1B PH1EB PHAZB PH2B
* PH2SB PH2EB.
*
* CLK rising:  PH2E and PH2S fall at once (S/H opens); STB rises one delay unit later (comparator
*              strobe); PH2 falls after two units; PH1, PH1E and PHAZ rise one unit after PH2 (gap).
* Early in phase 1: about 1 us after PH1 rises, when a capacitor discharged by a current mirrored
*              from IB reaches a gate threshold (the ramp of PH2S, a second copy), PH1E falls (the
*              CMFB's refresh opens) and PH1 one delay unit later (the Cf reset opens). The charge
*              amplifier then settles from the reset for the rest of phase 1, about 4 us at 100
*              kHz (1 us at 250 kHz), with the CDS auto-zero still closed, so that the level it
*              stores holds the reset switch's kT/C and charge injection as settled (design review
*              F8: before, PHAZ fell one unit after the Cf reset opened, in 16-24 ns, against a
*              settling time constant of 110 ns at Cf = 4 pF and 255 ns at 1 pF).
* CLK falling: STB falls at once, and PH1E too if its ramp has not fired; PHAZ, the auto-zero,
*              falls one unit later (the end of phase 1; PH1 with it if still up); PH2 and PH2E
*              rise two units after PHAZ (gap); PH2S rises about 1 us after PH2 on the first
*              ramp; it falls with PH2E at CLK rising.
*
* A delay unit is an inverter driving an rppd resistor into a cap_cmim, read by a second inverter
* (about 17 ns at typical). It moves with the resistor and capacitor corners (+-10 % each) rather
* than with the MOS corner, so one unit stays above 10 ns at the fast corner. The non-overlap core
* is the cross-coupled NAND pair MX1/MX2, fed back from the complement outputs PH1B and PH2B, so
* each gap includes the output drivers' own delay.
*
* Junction areas: one finger, as = ad = w*0.34u, ps = pd = 2*(w + 0.34u). The diode MB has 8
* fingers of 1 um with 4 shared inner drains and 3 inner sources (0.38u strips) and two 0.34u end
* sources: ad = 4*1u*0.38u, pd = 8*(1u + 0.38u), as = 1u*(2*0.34u + 3*0.38u),
* ps = 2*(5*1u + 2*0.34u + 3*0.38u).
.subckt phases VDD VSS CLK IB PH1 PH1B PH1E PH1EB PHAZ PHAZB PH2 PH2B PH2S PH2SB PH2E PH2EB
+ STB

* --- input buffer: ck and ckb each drive three NAND inputs and a delay unit or MI1 (7-9 um of
* gate); 1/2.5 um for edges well under 1 ns. ckb switches first: it opens the S/H (PH2E, PH2S).
XMI0N ckb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI0P ckb CLK VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMI1N ck ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1P ck ckb VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* --- delay units D0..D3: driver 0.5/1.2 um (a few kohm, small against R); rppd 0.5 x 120 um,
* about 62 kohm at 260 ohm/sq; cap_cmim 16.2 um square, about 0.40 pF: RC about 25 ns, and the
* reader's threshold (near VDD/2) comes 0.69 RC, about 17 ns, later. The reader sees a slow ramp
* and draws crowbar current for a few ns only. Top plates (PLUS) on the RC node, bottoms on VSS.
* D0: ck -> ckd, the strobe delay.
XMD0DN d0_r ck VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD0DP d0_r ck VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRD0 d0_r d0_m VSS rppd w=0.5u l=120u b=0
XCD0 d0_m VSS cap_cmim w=16.2u l=16.2u
XMD0RN ckd d0_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD0RP ckd d0_m VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* D1: x1 -> n1, PH1's delay (PH2 off -> PH1 on, and PH1E off -> PH1 off).
XMD1DN d1_r x1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD1DP d1_r x1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRD1 d1_r d1_m VSS rppd w=0.5u l=120u b=0
XCD1 d1_m VSS cap_cmim w=16.2u l=16.2u
XMD1RN n1 d1_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD1RP n1 d1_m VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* D2, D3: x2 -> n2, PH2's delay of two units (STB comes one unit before PH2 falls).
XMD2DN d2_r x2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2DP d2_r x2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRD2 d2_r d2_m VSS rppd w=0.5u l=120u b=0
XCD2 d2_m VSS cap_cmim w=16.2u l=16.2u
XMD2RN x2d d2_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2RP x2d d2_m VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMD3DN d3_r x2d VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD3DP d3_r x2d VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRD3 d3_r d3_m VSS rppd w=0.5u l=120u b=0
XCD3 d3_m VSS cap_cmim w=16.2u l=16.2u
XMD3RN n2 d3_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD3RP n2 d3_m VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* --- strobe: STB = ck AND ckd: rises one unit after CLK, falls with CLK. NANDs 0.8 um series
* NMOS / 1 um PMOS; the last inverter 1/2.5 um drives the comparator's clock, 0.3 pF.
XMSTBNA stb_n ck stb_s VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMSTBNB stb_s ckd VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMSTBPA stb_n ck VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSTBPB stb_n ckd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT1N stb_a stb_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT1P stb_a stb_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMT2N stb_b stb_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT2P stb_b stb_a VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMT3N STB stb_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT3P STB stb_b VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* --- non-overlap core: x1 low (phase 1 on: a1, PHAZ) needs CLK high and PH2 off (PH2B high); x2
* low (PH2 on) needs CLK low and the auto-zero off (PHAZB high), which implies PH1 off: PHAZ
* covers PH1.
XMX1NA x1 ck x1_s VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMX1NB x1_s PH2B VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMX1PA x1 ck VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX1PB x1 PH2B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX2NA x2 ckb x2_s VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMX2NB x2_s PHAZB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMX2PA x2 ckb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX2PB x2 PHAZB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- PH1/PH1B and PH2/PH2B: a1 (the whole of phase 1: PHAZ's polarity) and a2 have the phase's
* polarity; PH1 itself is a1x = a1 AND nd1d, a1 cut short by the early-end ramp below. MA 0.7/1.7
* um drives about 11 um of gate (NAND inputs, the inverter to PHAZ, a ramp's precharge).
* Output drivers 2/5 um (PMOS 2.5x for equal edges): 10-90 % edges of about 1.4 ns into 1 pF
* at typical. The complement leads its phase by one inner inverter (0.5/1.2 um), well under 1 ns.
XMA1N a1 n1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMA1P a1 n1 VDD VDD sg13_lv_pmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
* a1x = a1 AND nd1d: NAND 0.8 um series NMOS / 1 um PMOS, then an inverter 0.7/1.7 um as MA.
XMX3NA p1_n a1 x3_s VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMX3NB x3_s nd1d VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMX3PA p1_n a1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX3PB p1_n nd1d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA3N a1x p1_n VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMA3P a1x p1_n VDD VDD sg13_lv_pmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XMP1BN PH1B a1x VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1BP PH1B a1x VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMP1IN p1_b a1x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1IP p1_b a1x VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP1XN PH1 p1_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1XP PH1 p1_b VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMA2N a2 n2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMA2P a2 n2 VDD VDD sg13_lv_pmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XMP2BN PH2B a2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2BP PH2B a2 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMP2IN p2_b a2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2IP p2_b a2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP2XN PH2 p2_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2XP PH2 p2_b VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* --- early phases: PH1E = a1 AND CLK AND nd1 (falls when the early-end ramp fires, one unit
* before PH1, or with CLK); PH2E = PH2 AND NOT CLK (falls with CLK, before PH2). Output drivers
* 1/2.5 um for the 0.3 pF of their switch gates.
XME1NA e1_n a1 e1_s VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XME1NB e1_s ck e1_t VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XME1NC e1_t nd1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XME1PA e1_n a1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME1PB e1_n ck VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME1PC e1_n nd1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME1AN e1_a e1_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XME1AP e1_a e1_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMQ1BN PH1EB e1_a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1BP PH1EB e1_a VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMQ1IN q1_b e1_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQ1IP q1_b e1_a VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMQ1XN PH1E q1_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1XP PH1E q1_b VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XME2NA e2_n a2 e2_s VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XME2NB e2_s ckb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XME2PA e2_n a2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME2PB e2_n ckb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME2AN e2_a e2_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XME2AP e2_a e2_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMQ2BN PH2EB e2_a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ2BP PH2EB e2_a VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMQ2IN q2_b e2_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQ2IP q2_b e2_a VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMQ2XN PH2E q2_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ2XP PH2E q2_b VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* --- PHAZ = a1, the whole of phase 1: it rises with PH1 and falls one unit after CLK falls,
* about 4 us (100 kHz) after the Cf reset has opened.
XMZNA az_n a1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMZPA az_n a1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMZAN az_a az_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMZAP az_a az_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* Output drivers 1/2.5 um, as PH1E's: PHAZ drives the four CDS reset gates and a NAND input.
XMQZBN PHAZB az_a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQZBP PHAZB az_a VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMQZIN qz_b az_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQZIP qz_b az_a VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMQZXN PHAZ qz_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQZXP PHAZ qz_b VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* --- PH2S: current-starved delay. MB: the IB diode, 8 x 1/2 um fingers (5 uA at about 0.30 V,
* weak inversion; long L for a mirror that holds over the ramp's drain swing). MRS, one finger:
* 1/8 of IB, about 0.78 uA at typical (its drain sits near VDD, far above the diode's). MRP
* (0.5/0.13 um) holds the ramp at VDD while a2 is low (phase 1 and the gaps) and lets go when PH2
* rises. XCR, 27.5 um square, about 1.14 pF: the ramp falls from VDD to MR1's threshold (about
* 0.52 V) in C*dV/I, about 1 us. dV follows VDD while the capacitor corner moves the other way,
* so the delay stays near 1 us over corners; it scales with IB, like the OTA's settling.
* MR1 at L = 0.5 um keeps the crowbar current small while the slow ramp crosses its threshold;
* MR2, MR3 square the edge. PH2S = rdone AND NOT CLK: it falls with CLK, before the ramp resets.
XMB IB IB VSS VSS sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMRS ramp IB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP ramp a2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCR ramp VSS cap_cmim w=27.5u l=27.5u
XMR1N r1 ramp VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR1P r1 ramp VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2N r2 r1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2P r2 r1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMR3N rdone r2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3P rdone r2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMSNA s_n rdone s_s VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMSNB s_s ckb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMSPA s_n rdone VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSPB s_n ckb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSAN s_a s_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSAP s_a s_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMQSBN PH2SB s_a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQSBP PH2SB s_a VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMQSIN qs_b s_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQSIP qs_b s_a VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMQSXN PH2S qs_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQSXP PH2S qs_b VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* --- the Cf reset's early end: a second current-starved ramp, as PH2S's (MRS1, MRP1, XCR1P,
* MR4, MR5 as MRS, MRP, XCR, MR1, MR2), precharged while a1 is low and let go when phase 1
* begins: nd1 ("not done") falls about 1 us after PH1 rises, which ends PH1E at once and, through
* the delay unit D4 (nd1 -> nd1d), PH1 one unit later. The delay scales with IB as the charge
* amplifier's settling does, and it leaves the rest of phase 1 to that settling.
XMRS1 ramp1 IB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP1 ramp1 a1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCR1P ramp1 VSS cap_cmim w=27.5u l=27.5u
XMR4N r4 ramp1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR4P r4 ramp1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR5N nd1 r4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR5P nd1 r4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* D4: nd1 -> nd1d, one delay unit (PH1E off -> PH1 off).
XMD4DN d4_r nd1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD4DP d4_r nd1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRD4 d4_r d4_m VSS rppd w=0.5u l=120u b=0
XCD4 d4_m VSS cap_cmim w=16.2u l=16.2u
XMD4RN nd1d d4_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD4RP nd1d d4_m VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends phases
