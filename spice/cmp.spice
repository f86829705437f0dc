* cmp: StrongARM comparator with a NAND SR latch.
*
* STB low: PMOS precharge holds OA, OB, P1, P2 at VDD; the SR latch holds OUT.
* STB rising: the tail MT turns on, the input pair discharges P1/P2 and then OA/OB, and the
* cross-coupled pair M3-M6 regenerates; OA falls when INP > INN, which sets OUT = 1.
* Inputs 0.35..0.75 V, both near each other (common mode 0.45-0.65 V). OUT drives ~100 fF.
* No static current: the supply current is CV^2f only (~0.03 uA at 100 kHz, typ).
*
* Offset (kit Pelgrom coefficients NMOS 3.9 mV.um, PMOS 2.2 mV.um; input-referred weights from
* simulation, the output shift for 10 mV on one gate: latch NMOS M3 0.33 at typ and 0.35 at
* fast, latch PMOS M5 0.06 and 0.10):
*   pair M1/M2 32u x 1u: sqrt(2)*3.9/sqrt(32) = 0.98 mV; latch M3/M4 8u x 0.5u:
*   sqrt(2)*3.9/2*0.33 = 0.91 mV; M5/M6 2u x 0.5u: sqrt(2)*2.2*0.06 = 0.19 mV. Estimate
*   sigma(offset) = 1.4 mV at typical. The first cut (pair 16u x 1u, latch 4u x 0.5u) read
*   sigma 2.35 mV at typ and 2.89 mV at fast over 30 mismatch samples (tb/cmpoff.sp), over the
*   plan's 2.5 mV (R8); doubling both widths gave 1.75 mV typ, 1.41 slow, 2.26 fast
*   (runs/cmpoff.txt). What makes the spread grow at fast was not isolated: the latch's
*   measured weights move little.
*
* Between the latch and the SR latch, two inverters a side. The first is skewed (NMOS
* 1u/0.13u against PMOS 0.5u/0.83u, threshold 0.48 V at typ, 0.51 V at slow, 0.44 V at fast,
* below mid-rail; DC sweep of the inverter alone on the schematic, signoff sim of a scratch deck
* on branch draw-cmp, 2026-12-25): OA and OB fall together before they separate, and near
* balance both would cross a mid-rail threshold, setting both NAND inputs low and glitching
* OUT. The inverters also give OA and OB equal loads whatever OUT holds (a
* NAND input's load depends on its output state, which made the comparator favour its last
* decision).

.subckt cmp VDD VSS INP INN STB OUT

* --- StrongARM ---
* MT: clocked tail, short and wide for a fast start (2 x 4u / 0.13u).
XMT TL STB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* M1, M2: input pair, 32u x 1u (WL = 32 um^2) for 0.98 mV pair sigma; separate instances.
* Four 8 um fingers: outer sources 2 x 8u x 0.34u, one inner source and two drains 8u x 0.38u.
* Gate about 80 fF on each buffer output, which the buffers' unity-gain loop holds.
XM1 P1 INP TL VSS sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XM2 P2 INN TL VSS sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* M3, M4: NMOS of the latch, 8u x 0.5u (its offset enters at 0.33 of the input's), two fingers.
XM3 OA OB P1 VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM4 OB OA P2 VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* M5, M6: PMOS of the latch, 2u x 0.5u (they turn on last; weight 0.06 at typ, 0.10 at fast).
XM5 OA OB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 OB OA VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MR1-MR4: precharge while STB is low; the inner nodes P1/P2 too, so that no charge from the
* previous decision is left (no memory).
XMR1 OA STB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2 OB STB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3 P1 STB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 P2 STB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- buffers: skewed inverter (low threshold), then a plain inverter, each side ---
* MIA1P, MIB1P 0.5u/0.83u, the W/L of the first cut's 0.3u/0.5u (threshold within 6 mV of it
* at every corner, the same sweep): the kit's generator draws a 0.3 um finger with Metal1 pads
* of 0.063 um2 on source and drain (M1.d, 0.09) and 0.177 um from the gate contact's (M1.b, 0.18).
XMIA1P IA OA VDD VDD sg13_lv_pmos w=0.5u l=0.83u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIA1N IA OA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIA2P SAB IA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIA2N SAB IA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIB1P IB OB VDD VDD sg13_lv_pmos w=0.5u l=0.83u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIB1N IB OB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIB2P SBB IB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIB2N SBB IB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- SR latch: OUT = NAND(SAB, QB), QB = NAND(SBB, OUT); SAB low sets OUT = 1 ---
* 1u/0.13u devices: OUT into 100 fF in well under 1 ns.
XMGAP1 OUT SAB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGAP2 OUT QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGAN1 OUT SAB SA VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGAN2 SA QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGBP1 QB SBB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGBP2 QB OUT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGBN1 QB SBB SB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGBN2 SB OUT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends cmp
