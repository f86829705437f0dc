* sensor: bench model of the MEMS capacitive half-bridge with its bond pads.
*
* Ports: E1 E2 MASS DCS VSS
*   C1 = c0 + mis/2 + dC(t) from E1 to MASS, C2 = c0 - mis/2 - dC(t) from E2 to MASS, so
*   C1 - C2 = mis + 2*dC. dC(t) is the voltage on DCS in picofarads (1 V = 1 pF), so that a
*   bench can move the proof mass during one transient.
*   The moving part is a time-varying capacitor: a 1 pF capacitor from MASS to a node driven
*   to V(MASS) + dC/1pF * (V(E) - V(MASS)) holds the charge dC * (V(MASS) - V(E)) on MASS,
*   which is what a capacitor dC from E to MASS holds. Ideal elements: this is the sensor
*   outside the IP, not a part of it.
*   Pads: 1 pF from each of MASS, E1 and E2 to VSS.
.subckt sensor E1 E2 MASS DCS VSS c0=5p mis=0
CS1 E1 MASS {c0 + mis/2}
CS2 E2 MASS {c0 - mis/2}
CV1 MASS X1 1p
BV1 X1 VSS V = V(MASS) + V(DCS) * (V(E1) - V(MASS))
CV2 MASS X2 1p
BV2 X2 VSS V = V(MASS) - V(DCS) * (V(E2) - V(MASS))
CPM MASS VSS 1p
CP1 E1 VSS 1p
CP2 E2 VSS 1p
.ends sensor
