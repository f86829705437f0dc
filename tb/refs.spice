* refs: the supply and reference sources of the benches, each through a real impedance: the
* supply through 1 ohm (with 100 pF of decoupling), VCMI = 0.65 V, VCMO = 0.55 V, VEXH = 0.9 V
* and VEXL = 0.3 V through 1 kohm. The supply ramps from vdd0 to {vdd} at tramp (defaults: up
* from the start).
.param vdd0 = {vdd}
.param tramp = 1n
VDDS vdds 0 pwl(0 {vdd0} {tramp} {vdd})
RVDD vdds vdd 1
CVDD vdd 0 100p
* references through 1 kohm
VCMIS vcmis 0 0.65
RCMI vcmis vcmi 1k
VCMOS vcmos 0 0.55
RCMO vcmos vcmo 1k
VEXHS vexhs 0 0.9
REXH vexhs vexh 1k
VEXLS vexls 0 0.3
REXL vexls vexl 1k
