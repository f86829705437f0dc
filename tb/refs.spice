* refs: the supply and reference sources of the benches: VCMI = 0.65 V, VCMO = 0.55 V, VEXH =
* 0.9 V and VEXL = 0.3 V each through 1 kohm. The supply is an ideal source: the plan's 1 ohm
* supply impedance is left out (signoff/pending), since with it whole-IP runs stop with
* "timestep too small" at node vdd (4 of about 70 in the first cut at reltol 1e-4, 4 of 6 tried
* at the present reltol 1e-3), where the same runs pass with an ideal supply (doc/failures.md).
* The supply ramps from vdd0 to {vdd} at tramp: by default from 0 V in 10 us, and the transient
* benches start with every node at 0 V (uic), which spares the operating point that SG13G2
* circuits of this size often fail to find at the slow corner.
.param vdd0 = 0
.param tramp = 10u
VDDS vdd 0 pwl(0 {vdd0} {tramp} {vdd})
* references through 1 kohm
VCMIS vcmis 0 0.65
RCMI vcmis vcmi 1k
VCMOS vcmos 0 0.55
RCMO vcmos vcmo 1k
VEXHS vexhs 0 0.9
REXH vexhs vexh 1k
VEXLS vexls 0 0.3
REXL vexls vexl 1k
