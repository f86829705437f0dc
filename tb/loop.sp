Rocap loop bench: stability of the charge amplifier's loops and of an output buffer
* Three frozen copies of the circuit, each with its own bias block and every switch a transistor
* held in one phase's state (R6):
*   A  phase 2 at Cf = 4 pF with the sensor, pads, trim array and dummy: differential loop,
*      broken at the OTA's input gates (pm_dm_deg), and common-mode loop, broken between the
*      CMFB's CMC node and the OTA's CMC gates (pm_cm_deg).
*   B  phase 1: the OTA in unity feedback through the Cf reset switches with MASS loaded
*      (pm_reset_deg, R7), broken at the input gates.
*   C  an output buffer at unity gain driving its filter, the comparator and the 2 pF load
*      (pm_buf_deg), broken at its inverting input.
* Each loop is measured by Middlebrook's double injection (a series voltage run and a shunt
* current run; T = (Tv*Ti - 1)/(Tv + Ti + 2)), which holds whatever the impedances on the two
* sides of the break. Differential probes inject in antiphase on the two halves.
* Operating point (R6): bench-only 1 GH inductors give the floating nodes their phase-1 DC
* point and are open at crossover: summing node to output (the reset switch's DC path), CMC to
* VBN + (summing-node common mode - VCMI) (the SC CMFB's settled state), the held CDS nodes to
* VCMO. The deck prints the summing nodes' levels and prints no margin for a copy whose summing
* nodes sit outside VCMI +- 20 mV, so that its row fails.
* Estimated wire loads of spice/core.spice and spice/rocap.spice are repeated on the nets that
* this bench wires itself.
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
.option method=gear reltol=1e-4
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VCMIS vcmis 0 0.65
RCMI vcmis vcmi 1k
VCMOS vcmos 0 0.55
RCMO vcmos vcmo 1k
VEXHS vexhs 0 0.9
REXH vexhs vexh 1k
VEXLS vexls 0 0.3
REXL vexls vexl 1k
VHI hi 0 {vdd}
VDCPF dcpf 0 0

* ---------------- copy A: phase 2, Cf = 4 pF ----------------
XBA vdd 0 iba ibpa ibna ipha ispa bias
XOA vdd 0 gap gan aop aon cmcg iba ota
XCA vdd 0 inp inn aop aon cmcs vcmi iba 0 hi hi 0 cmfb
XDA vdd 0 aop aon hpa hna vcmo 0 hi hi 0 cds
XFA vdd 0 inp inn aop aon hi 0 0 0 hi feedback
XTA vdd 0 inn 0 0 0 0 0 0 hi 0 vexh vexl trim
XEA vdd 0 e1a e2a hi 0 vexh vexl drive
XSA e1a e2a inn dcpf 0 sensor c0=5p mis=0
XBPA vdd 0 hpa bopa bopa ibpa buf
XBNA vdd 0 hna bona bona ibna buf
XLA 0 bopa bona outpa outna lpf
XKA vdd 0 bopa bona 0 cmpoa cmp
COPA outpa 0 2p
CONA outna 0 2p
CWA1 inp 0 20f
CWA2 inn 0 70f
CWA3 aop 0 20f
CWA4 aon 0 20f
CWA5 cmcs 0 10f
* phase-1 DC points
LA1 aop inn 1G
LA2 aon inp 1G
LA3 hpa vcmo 1G
LA4 hna vcmo 1G
BCMA cmra 0 V = V(iba) + (V(inp) + V(inn))/2 - 0.65
LA5 cmra cmcs 1G
* differential probe at the gates: x = gate (load side), y = summing node (driver side)
VXAP gap jap 0 ac 0
VYAP jap inp 0
IIAP 0 jap 0 ac 0
VXAN gan jan 0 ac 0
VYAN jan inn 0
IIAN 0 jan 0 ac 0
* common-mode probe at CMC: x = OTA gates, y = CMFB node
VXAC cmcg jac 0 ac 0
VYAC jac cmcs 0
IIAC 0 jac 0 ac 0

* ---------------- copy B: phase 1 (reset) ----------------
XBB vdd 0 ibb ibpb ibnb iphb ispb bias
XOB vdd 0 gbp gbn bop bon cmcbg ibb ota
XCB vdd 0 inpb innb bop bon cmcb vcmi ibb hi 0 0 hi cmfb
XDB vdd 0 bop bon hpb hnb vcmo hi 0 0 hi cds
XFB vdd 0 inpb innb bop bon hi 0 0 hi 0 feedback
XTB vdd 0 innb 0 0 0 0 0 0 0 hi vexh vexl trim
XEB vdd 0 e1b e2b 0 hi vexh vexl drive
XSB e1b e2b innb dcpf 0 sensor c0=5p mis=0
XBPB vdd 0 hpb bopb bopb ibpb buf
XBNB vdd 0 hnb bonb bonb ibnb buf
XLB 0 bopb bonb outpb outnb lpf
XKB vdd 0 bopb bonb 0 cmpob cmp
COPB outpb 0 2p
CONB outnb 0 2p
CWB1 inpb 0 20f
CWB2 innb 0 70f
CWB3 bop 0 20f
CWB4 bon 0 20f
CWB5 cmcb 0 10f
LB3 hpb vcmo 1G
LB4 hnb vcmo 1G
BCMB cmrb 0 V = V(ibb) + (V(inpb) + V(innb))/2 - 0.65
LB5 cmrb cmcb 1G
VCMB cmcb cmcbg 0
VXBP gbp jbp 0 ac 0
VYBP jbp inpb 0
IIBP 0 jbp 0 ac 0
VXBN gbn jbn 0 ac 0
VYBN jbn innb 0
IIBN 0 jbn 0 ac 0

* ---------------- copy C: output buffer ----------------
XBC vdd 0 ibc ibpc ibnc iphc ispc bias
VHC hcs 0 0.55
RHC hcs hc 1k
CHC hc 0 0.5p
XBPC vdd 0 hc gc boc ibpc buf
XBNC vdd 0 hc bonc bonc ibnc buf
XLC 0 boc bonc outpc outnc lpf
XKC vdd 0 boc bonc 0 cmpoc cmp
COPC outpc 0 2p
CONC outnc 0 2p
CWC1 boc 0 30f
CWC2 bonc 0 30f
VXC gc jc 0 ac 0
VYC jc boc 0
IIC 0 jc 0 ac 0

.control
op
let sumA = (v(inp) + v(inn))/2
let sumB = (v(inpb) + v(innb))/2
print v(inp) v(inn) v(inpb) v(innb) v(aop) v(aon) v(bop) v(bon) v(cmcs) v(iba) v(boc)
set oka = 0
set okb = 0
if abs(v(inp) - 0.65) < 0.02 & abs(v(inn) - 0.65) < 0.02
  set oka = 1
end
if abs(v(inpb) - 0.65) < 0.02 & abs(v(innb) - 0.65) < 0.02
  set okb = 1
end
* run 1: voltage injection on the differential probes of A and B and on C
alter @VXAP[acmag] = 1
alter @VXAN[acmag] = 1
alter @VXAN[acphase] = 180
alter @VXBP[acmag] = 1
alter @VXBN[acmag] = 1
alter @VXBN[acphase] = 180
alter @VXC[acmag] = 1
ac dec 40 100 1g
* run 2: current injection on the same probes
alter @VXAP[acmag] = 0
alter @VXAN[acmag] = 0
alter @VXBP[acmag] = 0
alter @VXBN[acmag] = 0
alter @VXC[acmag] = 0
alter @IIAP[acmag] = 1
alter @IIAN[acmag] = 1
alter @IIAN[acphase] = 180
alter @IIBP[acmag] = 1
alter @IIBN[acmag] = 1
alter @IIBN[acphase] = 180
alter @IIC[acmag] = 1
ac dec 40 100 1g
* run 3: voltage injection on the common-mode probe of A
alter @IIAP[acmag] = 0
alter @IIAN[acmag] = 0
alter @IIBP[acmag] = 0
alter @IIBN[acmag] = 0
alter @IIC[acmag] = 0
alter @VXAC[acmag] = 1
ac dec 40 100 1g
* run 4: current injection on it
alter @VXAC[acmag] = 0
alter @IIAC[acmag] = 1
ac dec 40 100 1g
* loop gains (ac1..ac4 are runs 1..4)
let tv = -(ac1.v(jap) - ac1.v(jan))/(ac1.v(gap) - ac1.v(gan))
let ti = (ac2.i(vyap) - ac2.i(vyan))/(-(ac2.i(vxap) - ac2.i(vxan)))
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac1.v(jbp) - ac1.v(jbn))/(ac1.v(gbp) - ac1.v(gbn))
let ti = (ac2.i(vybp) - ac2.i(vybn))/(-(ac2.i(vxbp) - ac2.i(vxbn)))
let trs = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(jc)/ac1.v(gc)
let ti = ac2.i(vyc)/(-ac2.i(vxc))
let tbuf = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(jac)/ac3.v(cmcg)
let ti = ac4.i(vyac)/(-ac4.i(vxac))
let tcm = (tv*ti - 1)/(tv + ti + 2)
let mdm = mag(tdm)
let mrs = mag(trs)
let mbuf = mag(tbuf)
let mcm = mag(tcm)
let pdm = 180 + 180/pi*cph(tdm)
let prs = 180 + 180/pi*cph(trs)
let pbuf = 180 + 180/pi*cph(tbuf)
let pcm = 180 + 180/pi*cph(tcm)
let a0dm = db(mdm[0])
let a0cm = db(mcm[0])
print a0dm a0cm
meas ac tcm_1k find mcm at=1k
meas ac tcm_10k find mcm at=10k
meas ac tdm_10k find mdm at=10k
meas ac fc_dm when mdm=1
meas ac fc_reset when mrs=1
meas ac fc_buf when mbuf=1
meas ac fc_cm when mcm=1
meas ac pm_dm find pdm at=fc_dm
meas ac pm_reset find prs at=fc_reset
meas ac pm_buf find pbuf at=fc_buf
meas ac pm_cm find pcm at=fc_cm
let pm_buf_deg = pm_buf
print pm_buf_deg
if $oka = 1
  let pm_dm_deg = pm_dm
  let pm_cm_deg = pm_cm
  print pm_dm_deg pm_cm_deg
else
  echo "copy A: summing nodes outside VCMI +- 20 mV: no phase-2 margins printed"
end
if $okb = 1
  let pm_reset_deg = pm_reset
  print pm_reset_deg
else
  echo "copy B: summing nodes outside VCMI +- 20 mV: no phase-1 margin printed"
end
.endc
.end
