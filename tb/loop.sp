Rocap loop bench: stability of the charge amplifier's loops and of an output buffer
* Two frozen circuits (tb/frozen.spice), each with its own bias block and every switch a
* transistor held in one phase's state (R6):
*   A  the charge amplifier at Cf = 4 pF with the sensor, pads, trim array and dummy. In phase 2:
*      differential loop, broken at the OTA's input gates (pm_dm_deg), and common-mode loop,
*      broken between the CMFB's CMC node and the OTA's CMC gates (pm_cm_deg). Then the phase
*      levels are turned over to phase 1: the OTA in unity feedback through the Cf reset switches
*      with MASS loaded (pm_reset_deg, R7), broken at the input gates.
*   C  an output buffer at unity gain driving its filter, the comparator and the 2 pF load
*      (pm_buf_deg), broken at its inverting input.
* Each loop is measured by Middlebrook's double injection (a series voltage run and a shunt
* current run; T = (Tv*Ti - 1)/(Tv + Ti + 2)), which holds whatever the impedances on the two
* sides of the break. Differential probes inject in antiphase on the two halves.
* Operating point (R6): tb/frozen.spice gives the floating nodes their phase-1 DC point through
* bench-only 1 GH inductors. The deck prints the summing nodes' levels and prints no margin for
* a phase whose summing nodes sit outside VCMI +- 20 mV, so that its rows fail.
.include frozen.spice
.include refs.spice
* the supply is up from the start here: this bench needs an operating point
.param vdd0 = {vdd}
.option method=gear reltol=1e-4
* The CDS auto-zero (PHAZ) has PH1E's level in both frozen phases: its ports take ph1e, ph1eb.
XA vdd 0 vcmi vcmo vexh vexl gap gan inp inn cmcg cmcs outpa outna ph1 ph1b ph1e ph1eb ph1e
+ ph1eb ph2 ph2b ph2s ph2sb frozen
XC vdd 0 vcmo gc boc outpc outnc outbuf
* phase levels (phase 2 here; the control section turns them over for phase 1)
VHI hi 0 {vdd}
VPH1 ph1 0 0
VPH1B ph1b 0 {vdd}
VPH1E ph1e 0 0
VPH1EB ph1eb 0 {vdd}
VPH2 ph2 0 {vdd}
VPH2B ph2b 0 0
VPH2S ph2s 0 {vdd}
VPH2SB ph2sb 0 0

* A, differential probe at the gates: x = gate (load side), y = summing node (driver side)
VXAP gap jap 0 ac 0
VYAP jap inp 0
IIAP 0 jap 0 ac 0
VXAN gan jan 0 ac 0
VYAN jan inn 0
IIAN 0 jan 0 ac 0
* A, common-mode probe at CMC: x = OTA gates, y = CMFB node
VXAC cmcg jac 0 ac 0
VYAC jac cmcs 0
IIAC 0 jac 0 ac 0
* C, at the P buffer's inverting input: x = gate, y = buffer output
VXC gc jc 0 ac 0
VYC jc boc 0
IIC 0 jc 0 ac 0

* The bias blocks' zero-current state is also a DC solution: these initial guesses (not
* constraints) start the operating point in the running state, as the start-up circuit does.
.nodeset v(xa.ib)=0.4 v(xa.xb.ng)=0.3 v(xa.xb.pg)={vdd-0.55} v(xc.xb.ng)=0.3 v(xc.xb.pg)={vdd-0.55}
.control
* ---- phase 2 ----
op
print v(inp) v(inn) v(outpa) v(outna) v(cmcs) v(boc)
set ok2 = 0
if abs(v(inp) - 0.65) < 0.02 & abs(v(inn) - 0.65) < 0.02
  set ok2 = 1
end
* run 1: voltage injection on A's differential probe and on C
alter @VXAP[acmag] = 1
alter @VXAN[acmag] = 1
alter @VXAN[acphase] = 180
alter @VXC[acmag] = 1
ac dec 40 100 1g
* run 2: current injection on the same probes
alter @VXAP[acmag] = 0
alter @VXAN[acmag] = 0
alter @VXC[acmag] = 0
alter @IIAP[acmag] = 1
alter @IIAN[acmag] = 1
alter @IIAN[acphase] = 180
alter @IIC[acmag] = 1
ac dec 40 100 1g
* run 3: voltage injection on A's common-mode probe
alter @IIAP[acmag] = 0
alter @IIAN[acmag] = 0
alter @IIC[acmag] = 0
alter @VXAC[acmag] = 1
ac dec 40 100 1g
* run 4: current injection on it
alter @VXAC[acmag] = 0
alter @IIAC[acmag] = 1
ac dec 40 100 1g
alter @IIAC[acmag] = 0
* ---- phase 1: the phase levels turned over ----
let vv = v(hi)
alter @VPH1[dc] = vv
alter @VPH1B[dc] = 0
alter @VPH1E[dc] = vv
alter @VPH1EB[dc] = 0
alter @VPH2[dc] = 0
alter @VPH2B[dc] = vv
alter @VPH2S[dc] = 0
alter @VPH2SB[dc] = vv
op
print v(inp) v(inn) v(outpa) v(outna)
set ok1 = 0
if abs(v(inp) - 0.65) < 0.02 & abs(v(inn) - 0.65) < 0.02
  set ok1 = 1
end
* run 6: voltage injection on A's differential probe; run 7: current injection
alter @VXAP[acmag] = 1
alter @VXAN[acmag] = 1
alter @VXAN[acphase] = 180
ac dec 40 100 1g
alter @VXAP[acmag] = 0
alter @VXAN[acmag] = 0
alter @IIAP[acmag] = 1
alter @IIAN[acmag] = 1
alter @IIAN[acphase] = 180
ac dec 40 100 1g
* loop gains: op1 ac1 ac2 ac3 ac4 op2 ac5 ac6
let tv = -(ac1.v(jap) - ac1.v(jan))/(ac1.v(gap) - ac1.v(gan))
let ti = (ac2.i(vyap) - ac2.i(vyan))/(-(ac2.i(vxap) - ac2.i(vxan)))
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(jc)/ac1.v(gc)
let ti = ac2.i(vyc)/(-ac2.i(vxc))
let tbuf = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(jac)/ac3.v(cmcg)
let ti = ac4.i(vyac)/(-ac4.i(vxac))
let tcm = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac5.v(jap) - ac5.v(jan))/(ac5.v(gap) - ac5.v(gan))
let ti = (ac6.i(vyap) - ac6.i(vyan))/(-(ac6.i(vxap) - ac6.i(vxan)))
let trs = (tv*ti - 1)/(tv + ti + 2)
let mdm = mag(tdm)
let mrs = mag(trs)
let mbuf = mag(tbuf)
let mcm = mag(tcm)
let pdm = 180 + 180/pi*cph(tdm)
let prs = 180 + 180/pi*cph(trs)
let pbuf = 180 + 180/pi*cph(tbuf)
let pcm = 180 + 180/pi*cph(tcm)
meas ac tdm_1k find mdm at=1k
meas ac tcm_1k find mcm at=1k
meas ac fc_dm when mdm=1
meas ac fc_reset when mrs=1
meas ac fc_buf when mbuf=1
meas ac fc_cm when mcm=1
meas ac pm_dm find pdm at=fc_dm
meas ac pm_reset find prs at=fc_reset
meas ac pm_buf find pbuf at=fc_buf
meas ac pm_cm find pcm at=fc_cm
* the loop gains against frequency for the datasheet: |T| and phase margin (180 + phase, deg)
set wr_singlescale
set wr_vecnames
wrdata loop.dat mdm pdm mcm pcm mbuf pbuf
let pm_buf_deg = pm_buf
print pm_buf_deg
if $ok2 = 1
  let pm_dm_deg = pm_dm
  let pm_cm_deg = pm_cm
  print pm_dm_deg pm_cm_deg
else
  echo "phase 2: summing nodes outside VCMI +- 20 mV: no phase-2 margins printed"
end
if $ok1 = 1
  let pm_reset_deg = pm_reset
  print pm_reset_deg
else
  echo "phase 1: summing nodes outside VCMI +- 20 mV: no phase-1 margin printed"
end
.endc
.end
