Rocap model parameters: the output filter's time constant
* The filter (spice/lpf.spice) with the IP's 2 pF output loads, driven on each side by an AC
* source (the buffer at unity gain has an output impedance far below the filter's 1.1 Mohm).
* The -3 dB frequency of OP against IP gives the first-order time constant tau = 1/(2*pi*f3);
* the gain at 10 Hz gives the filter's DC gain. Figures: tau_s, f3_hz, gdc.
XLPF 0 ip in op on lpf
VIP ip 0 0.55 ac 1
VIN in 0 0.55
COP op 0 2p
CON on 0 2p
.control
ac dec 200 10 1meg
let gop = mag(v(op))
let gdc = gop[0]
let g3 = gdc/sqrt(2)
meas ac f3 when gop=g3 fall=1
let tau = 1/(2*pi*f3)
print gdc tau
.endc
.end
