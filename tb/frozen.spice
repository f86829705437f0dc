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

* frozen: the charge amplifier at Cf = 4 pF with the sensor, pads, trim array (code 0), dummy,
* CDS and output path, its phases given as static levels on the ports PH1..PH2SB (phase 2:
* PH2 = PH2S = VDD, PH1 = PH1E = PHAZ = 0; phase 1 the reverse; the auto-zero state between
* them: PHAZ = VDD, every other phase 0).
.subckt frozen VDD VSS VCMI VCMO VEXH VEXL GP GN SP SN CMCG CMCS OUTP OUTN PH1 PH1B PH1E PH1EB
+ PHAZ PHAZB PH2 PH2B PH2S PH2SB
XB VDD VSS ib ibp ibn iph isp bias
XO VDD VSS GP GN aop aon CMCG ib ota
XC VDD VSS SP SN aop aon CMCS VCMI ib PH1E PH1EB PH2 PH2B cmfb
XD VDD VSS aop aon hp hn VCMO PHAZ PHAZB PH2S PH2SB cds
XF VDD VSS SP SN aop aon VDD VSS VSS PH1 PH1B feedback
XT VDD VSS SN VSS VSS VSS VSS VSS VSS PH2 PH2B VEXH VEXL trim
XE VDD VSS e1 e2 PH2 PH2B VEXH VEXL drive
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
.ends frozen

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
