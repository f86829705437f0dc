Rocap loop bench: stability of the charge amplifier's loops and of an output buffer
* Three frozen copies of the circuit (tb/frozen.spice), each with its own bias block and every
* switch a transistor held in one phase's state (R6):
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
* Operating point (R6): tb/frozen.spice gives the floating nodes their phase-1 DC point through
* bench-only 1 GH inductors. The deck prints the summing nodes' levels and prints no margin for
* a copy whose summing nodes sit outside VCMI +- 20 mV, so that its row fails.
.include frozen.spice
.include refs.spice
.option method=gear reltol=1e-4
XA vdd 0 vcmi vcmo vexh vexl gap gan inp inn cmcg cmcs outpa outna frozen2
XB vdd 0 vcmi vcmo vexh vexl gbp gbn inpb innb frozen1
XC vdd 0 vcmo gc boc outpc outnc outbuf

* copy A, differential probe at the gates: x = gate (load side), y = summing node (driver side)
VXAP gap jap 0 ac 0
VYAP jap inp 0
IIAP 0 jap 0 ac 0
VXAN gan jan 0 ac 0
VYAN jan inn 0
IIAN 0 jan 0 ac 0
* copy A, common-mode probe at CMC: x = OTA gates, y = CMFB node
VXAC cmcg jac 0 ac 0
VYAC jac cmcs 0
IIAC 0 jac 0 ac 0
* copy B, differential probe at the gates
VXBP gbp jbp 0 ac 0
VYBP jbp inpb 0
IIBP 0 jbp 0 ac 0
VXBN gbn jbn 0 ac 0
VYBN jbn innb 0
IIBN 0 jbn 0 ac 0
* copy C, at the P buffer's inverting input: x = gate, y = buffer output
VXC gc jc 0 ac 0
VYC jc boc 0
IIC 0 jc 0 ac 0

.control
op
let sumA = (v(inp) + v(inn))/2
let sumB = (v(inpb) + v(innb))/2
print v(inp) v(inn) v(inpb) v(innb) v(xa.aop) v(xa.aon) v(cmcs) v(xa.ib) v(boc)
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
