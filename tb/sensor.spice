* sensor: bench model of the MEMS capacitive half-bridge with its bond pads, and the envelope of
* a real die's parasitics.
*
* Ports: E1 E2 MASS DCS VSS
*   C1 = c0 + mis/2 + dC(t) from E1 to the proof mass PM, C2 = c0 - mis/2 - dC(t) from E2 to
*   PM, so C1 - C2 = mis + 2*dC. dC(t) is the voltage on DCS in picofarads (1 V = 1 pF), so that
*   a bench can move the proof mass during one transient.
*   The moving part is a time-varying capacitor: a 1 pF capacitor from PM to a node driven to
*   V(PM) + dC/1pF * (V(E) - V(PM)) holds the charge dC * (V(PM) - V(E)) on PM, which is what a
*   capacitor dC from E to PM holds. Ideal elements: this is the sensor outside the IP, not a
*   part of it.
*   Pads: 1 pF from each of MASS, E1 and E2 to VSS.
* The sensor envelope (the datasheet's): a die's proof mass reaches its pad through a lead
* resistance rl, and the mass and each electrode have parasitic capacitance to the substrate
* beyond the pads: cm more on the proof mass (behind rl), ce more on each electrode. The rows
* hold for rl 0-10 kohm, cm 0-5 pF, ce 0-2 pF; the nominal point, rl = cm = ce = 0, is the
* ideal sensor (rl = 0 is a 1 mohm resistor). A bench sets them through the parameters rlead,
* cmass and celec of tb/env.spice.
.subckt sensor E1 E2 MASS DCS VSS c0=5p mis=0 rl=0 cm=0 ce=0
CS1 E1 PM {c0 + mis/2}
CS2 E2 PM {c0 - mis/2}
CV1 PM X1 1p
BV1 X1 VSS V = V(PM) + V(DCS) * (V(E1) - V(PM))
CV2 PM X2 1p
BV2 X2 VSS V = V(PM) - V(DCS) * (V(E2) - V(PM))
RL PM MASS {max(rl, 1m)}
CPM MASS VSS 1p
CM PM VSS {max(cm, 1e-18)}
CP1 E1 VSS {1p + ce}
CP2 E2 VSS {1p + ce}
.ends sensor
