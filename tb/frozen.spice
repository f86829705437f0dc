* frozen: the charge amplifier and the output path with every switch held in one phase's state,
* for the small-signal benches (loop, noise). Every switch is a transistor of the blocks; only
* the phase levels are static. Bench-only 1 GH inductors give the nodes that the frozen switches
* leave floating their phase-1 DC point, and are open at every frequency that matters (R6):
* summing node to output (the reset switch's DC path), CMC to VBN + (summing-node common mode -
* VCMI) (the SC CMFB's settled state), the held CDS nodes to VCMO.
* The OTA's input gates (GP, GN) and CMC gates (CMCG) are ports apart from the summing nodes
* (SP, SN) and the CMFB's CMC node (CMCS), so that a bench can break the loops there.
* Estimated wire loads of spice/core.spice and spice/rocap.spice are repeated here.
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/cds.spice
.include ../spice/feedback.spice
.include ../spice/trim.spice
.include ../spice/drive.spice
.include ../spice/bias.spice
.include ../spice/buf.spice
.include ../spice/lpf.spice
.include ../spice/cmp.spice
.include sensor.spice

* frozen2: phase 2 at Cf = 4 pF with the sensor, pads, trim array (code 0) and dummy.
.subckt frozen2 VDD VSS VCMI VCMO VEXH VEXL GP GN SP SN CMCG CMCS OUTP OUTN
XB VDD VSS ib ibp ibn iph isp bias
XO VDD VSS GP GN aop aon CMCG ib ota
XC VDD VSS SP SN aop aon CMCS VCMI ib VSS VDD VDD VSS cmfb
XD VDD VSS aop aon hp hn VCMO VSS VDD VDD VSS cds
XF VDD VSS SP SN aop aon VDD VSS VSS VSS VDD feedback
XT VDD VSS SN VSS VSS VSS VSS VSS VSS VDD VSS VEXH VEXL trim
XE VDD VSS e1 e2 VDD VSS VEXH VEXL drive
VDC dcpf VSS 0
XS e1 e2 SN dcpf VSS sensor c0=5p mis=0
XBP VDD VSS hp bop bop ibp buf
XBN VDD VSS hn bon bon ibn buf
XL VSS bop bon OUTP OUTN lpf
XK VDD VSS bop bon VSS cmpo cmp
COP OUTP VSS 2p
CON OUTN VSS 2p
CW1 SP VSS 20f
CW2 SN VSS 70f
CW3 aop VSS 20f
CW4 aon VSS 20f
CW5 CMCS VSS 10f
CW6 hp VSS 10f
CW7 hn VSS 10f
CW8 bop VSS 30f
CW9 bon VSS 30f
L1 aop SN 1G
L2 aon SP 1G
L3 hp VCMO 1G
L4 hn VCMO 1G
BCM cmr VSS V = V(ib) + (V(SP) + V(SN))/2 - 0.65
L5 cmr CMCS 1G
.ends frozen2

* frozen1: phase 1, the OTA in unity feedback through the Cf reset switches, MASS loaded.
.subckt frozen1 VDD VSS VCMI VCMO VEXH VEXL GP GN SP SN
XB VDD VSS ib ibp ibn iph isp bias
XO VDD VSS GP GN aop aon cmc ib ota
XC VDD VSS SP SN aop aon cmc VCMI ib VDD VSS VSS VDD cmfb
XD VDD VSS aop aon hp hn VCMO VDD VSS VSS VDD cds
XF VDD VSS SP SN aop aon VDD VSS VSS VDD VSS feedback
XT VDD VSS SN VSS VSS VSS VSS VSS VSS VSS VDD VEXH VEXL trim
XE VDD VSS e1 e2 VSS VDD VEXH VEXL drive
VDC dcpf VSS 0
XS e1 e2 SN dcpf VSS sensor c0=5p mis=0
XBP VDD VSS hp bop bop ibp buf
XBN VDD VSS hn bon bon ibn buf
XL VSS bop bon outp outn lpf
XK VDD VSS bop bon VSS cmpo cmp
COP outp VSS 2p
CON outn VSS 2p
CW1 SP VSS 20f
CW2 SN VSS 70f
CW3 aop VSS 20f
CW4 aon VSS 20f
CW5 cmc VSS 10f
BCM cmr VSS V = V(ib) + (V(SP) + V(SN))/2 - 0.65
L5 cmr cmc 1G
.ends frozen1

* outbuf: the two output buffers at unity gain on held inputs at VCMO, driving the filter, the
* comparator and the 2 pF loads; the P buffer's inverting input G is a port apart from its
* output BO.
.subckt outbuf VDD VSS VCMO G BO OUTP OUTN
XB VDD VSS ib ibp ibn iph isp bias
RH VCMO h 1k
CH h VSS 0.5p
XBP VDD VSS h G BO ibp buf
XBN VDD VSS h bon bon ibn buf
XL VSS BO bon OUTP OUTN lpf
XK VDD VSS BO bon VSS cmpo cmp
COP OUTP VSS 2p
CON OUTN VSS 2p
CW1 BO VSS 30f
CW2 bon VSS 30f
.ends outbuf
