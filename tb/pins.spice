* pins: static levels on the IP's logic pins, for the benches that run without the
* calibration logic: CALF = 0, trim code 0, and CF1 CF0 from the parameters cf1 and cf0
* (default 1 0: Cf = 4 pF), each through 10 kohm.
.param cf1 = 1
.param cf0 = 0
VCF1 cf1s 0 {cf1*vdd}
RCF1 cf1s cf1 10k
VCF0 cf0s 0 {cf0*vdd}
RCF0 cf0s cf0 10k
RCALF 0 calf 10k
RT5 0 t5 10k
RT4 0 t4 10k
RT3 0 t3 10k
RT2 0 t2 10k
RT1 0 t1 10k
RT0 0 t0 10k
