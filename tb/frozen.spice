* frozen: the charge amplifier and the output path with every switch held in one phase's state,
* for the small-signal benches (loop, noise). Every switch is a transistor of the blocks; only
* the phase levels are static.
* The charge amplifier is the drawn cell core (spice/core.spice: ota, cmfb, cds), instantiated
* as spice/rocap.spice instantiates it (xcore), so that signoff simulates it as extracted from
* its layout (with --schematic, its schematic). Its wiring comes from the extraction: the
* estimated wire loads here are only those of spice/rocap.spice, on nodes between blocks.
* The core's summing-node ports INP, INN are ports of frozen apart from the network's summing
* nodes SP, SN (feedback, sensor, trim, dummy), so that a bench can break the loops there, at
* the core's ports.
* Bench-only 1 GH inductors give the nodes that the frozen switches leave floating their phase-1
* DC point, and are open at every frequency that matters (R6): output to summing node (the Cf
* reset switch's DC path), the held CDS nodes H to VCMO, and the core's inner node CMC to
* VBP + (summing-node common mode - VCMI) (the SC CMFB's settled state; VBP, the OTA's
* top-source mirror gate, is a net of core, xcore.vbp).
* Bench-only probes: AP, AN copy the CDS nodes A inside the core through noiseless unity VCVSs,
* which load nothing.
* Inner nodes of the core are named as in its schematic (xcore.cmc, xcore.xcds.ap); signoff
* renames xcore.xcds.ap to xcore.xcds_ap, the extraction's name, when the core is extracted, so
* one deck serves both views. CMC is a net of core itself and keeps its name. A name that
* matches no node would silently make a new floating node in ngspice: the benches check the
* operating point (summing nodes at VCMI, nodes A at VCMO) and print no figure without it.
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/cds.spice
.include ../spice/core.spice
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
.subckt frozen VDD VSS VCMI VCMO VEXH VEXL INP INN SP SN OUTP OUTN AP AN PH1 PH1B PH1E PH1EB
+ PHAZ PHAZB PH2 PH2B PH2S PH2SB
XB VDD VSS ib ibp ibn iph isp bias
XCORE VDD VSS INP INN aop aon ib VCMI VCMO hp hn PH1E PH1EB PHAZ PHAZB PH2 PH2B PH2S PH2SB
+ core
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
* estimated loads of the routes between blocks, as spice/rocap.spice has them (SN is MASS)
CWMASS SN VSS 30f
CWHP hp VSS 10f
CWHN hn VSS 10f
CWBOP bop VSS 10f
CWBON bon VSS 10f
* bench-only DC paths (1 GH)
L1 aop SN 1G
L2 aon SP 1G
L3 hp VCMO 1G
L4 hn VCMO 1G
BCM cmr VSS V = V(xcore.vbp) + (V(SP) + V(SN))/2 - 0.65
L5 cmr xcore.cmc 1G
* bench-only probes of the CDS nodes A
EAP AP VSS xcore.xcds.ap VSS 1
EAN AN VSS xcore.xcds.an VSS 1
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
CW1 BO VSS 10f
CW2 bon VSS 10f
.ends outbuf
