Second review of the plan
=========================

Cases found by reading the plan and the specification, each checked here by the shortest
simulation that shows it. Both held for the plan as written; both are fixed in the design, and
each stays as a row of the project's own configuration (``signoff/rocap.toml``).

1. Calibration could start before the analog path is up
--------------------------------------------------------

The plan let the logic decide the trim's sign two periods after reset, with nothing requiring
the bias, the SC CMFB (which gains charge once a period) and the CDS memory to have settled by
then. A wrong first decision is final: every magnitude bit is then rejected and the code stays
at zero, which for +230 fF leaves about 34 mV at Cf = 4 pF against a 12 mV limit. A bench that
holds reset low until everything has settled would never see this.

Fix: the IP requires RST_N low for at least 8 clock periods after VDD is valid with CLK running
(``tb/powerup.spice``). The ``main`` and ``cal`` benches ramp VDD from 0 V with every node at 0 V
and release RST_N after exactly that time, at every corner, so the rows ``main``, ``main_typ``,
``residual_p230``, ``residual_m170`` and ``cal_periods`` carry the case.

2. The Cf code was undefined, and 2 pF was never measured
----------------------------------------------------------

Two pins select three values from units of 1 + 1 + 2 pF, but the plan gave no code table: a
binary reading (10 = 4 pF) and a unit-enable reading (10 = 3 pF) both fit it, and every row used
only 1 pF or 4 pF, so a fault in the 2 pF setting would ship unseen.

Fix: the code table is fixed in ``spice/feedback.spice``: CF1 CF0 = 00 gives 1 pF, 01 gives
2 pF, 10 and 11 give 4 pF (the spare code maps to a valid value); CALF = 1 forces 1 pF. The own
row ``main_cf2`` runs the ``main`` bench, after power-up and calibration, with CF1 CF0 = 01 and
holds its error within +-3 % against 2 pF at the corner's cap_cmim value.
