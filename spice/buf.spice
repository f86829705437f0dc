* buf: output op-amp, NMOS-input two-stage Miller, used at unity gain (INN tied to OUT outside).
*
* Drives one side of the lpf (1.1 Mohm, then 4.8 pF + 2 pF external), the comparator input
* (~50 fF) and its own wiring. Input range 0.35..0.75 V (VCMO = 0.55 V +- 0.2 V).
* IB takes 5 uA from bias into the diode MB; the tail and second stage mirror it.
* Currents at typ: tail 5 uA, second stage ~23 uA; VDD current ~33 uA (IB's 5 uA comes from bias).
*
* Headroom at ss, -40 C, 1.08 V (the tight case):
*   low input 0.35-0.40 V: the pair runs in weak inversion (Vgs ~0.27 V), so the tail node sits
*     at ~0.1 V; MT is 5 squares wide so that it still saturates at ~0.1 V (4-5 UT at -40 C).
*   high input 0.75 V: the pair source is at ~0.48 V and its drains at VDD - Vsg(M3) ~0.6 V;
*     M3/M4 are W/L = 5 so that Vsg stays near 0.48 V.
*
* Offset (kit Pelgrom coefficients: NMOS 3.9 mV.um, PMOS 2.2 mV.um for Vt; beta terms are
* negligible here): pair 20u x 4u gives sqrt(2)*3.9/sqrt(80) = 0.62 mV; loads 20u x 4u give
* sqrt(2)*2.2/sqrt(80) = 0.35 mV times gm3/gm1 = 0.65, i.e. 0.23 mV. sigma(offset) = 0.66 mV.
*
* Gain: the NMOS intrinsic gain is only ~60 at L = 4u in this kit (Early voltage 2.5-5 V), so
* the first stage gives ~35 dB and A0 is ~62 dB; 1/A0 = 0.08 % tracking error.
* Compensation: Cc = 1.95 pF with Rz = 3.9 kohm (~ 1/gm6) for a UGB of ~4 MHz, PM ~70 deg into
* the load above; slew 5 uA / 1.95 pF = 2.6 V/us, so a 0.2 V step settles within ~0.25 us.

.subckt buf VDD VSS INP INN OUT IB

* --- bias: IB diode and tail, L = 4u for mirror accuracy ---
* MB: diode receiving 5 uA from bias; W/L = 5 (weak/moderate inversion, ~0.25-0.3 V).
XMB IB IB VSS VSS sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* MT: tail, 1:1 (5 uA); wide so that its Vdsat is ~0.1 V at the low end of the input range.
XMT T IB VSS VSS sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* --- first stage: NMOS pair, PMOS mirror load ---
* M1, M2: 20u x 4u (WL = 80 um^2) for sigma(Vt) 0.44 mV each; W/L = 5 at 2.5 uA is weak
* inversion (gm/Id ~23/V), which keeps Vgs low for the 0.35-0.40 V inputs at the slow corner.
* Separate instances: they must mismatch as drawn.
XM1 O1 INP T VSS sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM2 D2 INN T VSS sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* M3 (diode, INN side), M4 (output O1, INP side: INP is the non-inverting input).
* 20u x 4u: WL = 80 um^2 for matching, W/L = 5 for headroom (Vsg ~0.44 V typ, ~0.48 V slow).
XM3 D2 D2 VDD VDD sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM4 O1 D2 VDD VDD sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* --- second stage: PMOS common source, NMOS sink ---
* M6: W/L = 40 = 8 x M4's W/L at 8 x its current, so Vsg6 = Vsg4 (no systematic offset);
* L = 1u keeps its gate capacitance (and the O1 pole) small, gm6 ~0.35 mS.
XM6 OUT O1 VDD VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* M7: 4 x MT (~20 uA), L = 4u as MB for mirror accuracy and output resistance.
XM7 OUT IB VSS VSS sg13_lv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* --- Miller compensation ---
* RZ: 15 squares of rppd, 3.9 kohm ~ 1/gm6, moves the right-half-plane zero out.
XRZ O1 Z VSS rppd w=1u l=15u b=0
* CC: 36u x 36u cap_cmim, 1.95 pF; top plate on the high-impedance side (Z), bottom on OUT.
XCC Z OUT cap_cmim w=36u l=36u

.ends buf
