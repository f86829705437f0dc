* bias: beta-multiplier current reference with a CTAT branch and a start-up circuit.
*
* Five PMOS mirror outputs each SOURCE 5 uA at typical into a block's diode-connected NMOS
* (0.3-0.6 V): IOTA (charge amplifier), IBUFP and IBUFN (output buffers), IPH (phase
* generator), ISPARE (second sensing axis).
*
* Each output is the sum of two mirrored currents, so that it moves little across corners:
*   PTAT part (2 uA at typ): beta multiplier M1-M4, R1. M1 carries its own 1 uA plus the 1 uA of
*     the level-shift diode M6 stacked on it, so I1 = n*UT*ln(2*K)/R1 with K = 8 (weak inversion).
*     Alone it moves 0.66x (ss, -40 C, R +10 %) to 1.40x (ff, 85 C, R -10 %).
*   CTAT part (3 uA at typ): M7 copies V(NG) = Vgs(M1) onto R2, so I2 = Vgs/R2. The falling Vgs
*     and the rising rppd resistance (+170 ppm/K) nearly cancel the rppd corners: I2 stays
*     within a few % over the corners.
*   Weights 0.4/0.6 put the sum at 0.89x (slow) .. 1.15x (fast) of typical (bias_tb).
* Supply current at typical: core 4 uA + outputs 25 uA + start-up leg < 0.1 uA.
*
* Start-up: MS2A/B (long PMOS pull-up) charge X while NG sits at 0 V; MS1 then pulls current out
* of PG into NG. Once the loop runs, MS3 (a copy of M1, sinking ~1 uA against the pull-up's
* tens of nA) holds X near 0 V, so MS1 has Vgs = -V(NG) and is off.

.subckt bias VDD VSS IOTA IBUFP IBUFN IPH ISPARE

* --- beta multiplier (PTAT, 1 uA a branch at typ) ---
* M1, M2: W/L = 5 per unit, weak inversion at 1-2 uA; L = 2u for Vt matching between the two.
XM1 NG NG VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* M2: K = 8 units of M1 as fingers.
XM2 PG NG NS VSS sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* R1: 348 squares, 90 kohm at typ; ~1 uA drops ~95 mV = n*UT*ln(16). Three straight segments.
XR1A NS R1A VSS rppd w=0.5u l=58u b=0
XR1B R1A R1B VSS rppd w=0.5u l=58u b=0
XR1C R1B VSS VSS rppd w=0.5u l=58u b=0
* M3, M4: PMOS mirror unit, L = 4u for output resistance; strong inversion (Vsg ~0.45-0.55 V).
XM3 PG PG VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 NG PG VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- CTAT branch: I2 = Vgs(M1)/R2, 1 uA at typ ---
* M5 feeds the level-shift diode M6 (1 PTAT unit); A = V(NG) + Vgs(M6).
XM5 A PG VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 A A NG VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* M7: follower at the same current density as M6 (2x W for ~1-2 uA), so V(B) ~ V(NG).
XM7 PC A B VSS sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* R2: 1032 squares, 268 kohm at typ; 0.28 V / 268 kohm ~ 1 uA. Six straight segments.
XR2A B R2A VSS rppd w=0.5u l=86u b=0
XR2B R2A R2B VSS rppd w=0.5u l=86u b=0
XR2C R2B R2C VSS rppd w=0.5u l=86u b=0
XR2D R2C R2D VSS rppd w=0.5u l=86u b=0
XR2E R2D R2E VSS rppd w=0.5u l=86u b=0
XR2F R2E VSS VSS rppd w=0.5u l=86u b=0
* M8: diode for the CTAT mirror, same unit as M3.
XM8 PC PC VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- outputs: 2 PTAT units (2 uA) + 3 CTAT units (3 uA) each, L = 4u as the mirror ---
* Vsd >= VDD - 0.6 V = 0.48 V at 1.08 V keeps them saturated.
XMPIOTA IOTA PG VDD VDD sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMCIOTA IOTA PC VDD VDD sg13_lv_pmos w=6u l=4u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMPIBUFP IBUFP PG VDD VDD sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMCIBUFP IBUFP PC VDD VDD sg13_lv_pmos w=6u l=4u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMPIBUFN IBUFN PG VDD VDD sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMCIBUFN IBUFN PC VDD VDD sg13_lv_pmos w=6u l=4u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMPIPH IPH PG VDD VDD sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMCIPH IPH PC VDD VDD sg13_lv_pmos w=6u l=4u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMPISPARE ISPARE PG VDD VDD sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMCISPARE ISPARE PC VDD VDD sg13_lv_pmos w=6u l=4u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u

* --- start-up ---
* MS1: injects PG -> NG while X is high; off (Vgs = -V(NG)) once running.
XMS1 PG X NG VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* MS2A/B: weak pull-up, two 0.15u/10u in series (model limit L <= 10u): tens of nA.
XMS2A X VSS XS VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2B XS VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* MS3: copy of M1, sinks ~1 uA when the loop runs and holds X near 0 V.
XMS3 X NG VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends bias
