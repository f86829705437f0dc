Rocap loop bench: stability of the charge amplifier's loops and of an output buffer
* Two frozen circuits (tb/frozen.spice), each with its own bias block and every switch a
* transistor held in one phase's state (R6):
*   A  the charge amplifier at Cf = 4 pF with the sensor, pads, trim array and dummy, around the
*      drawn core (spice/core.spice: ota, cmfb, cds), which signoff simulates as extracted from
*      its layout (with --schematic, its schematic). Every loop of A is broken at the core's
*      summing-node ports INP, INN, between the core and the network outside it (Cf and its
*      reset switches, sensor, trim, dummy), by one probe on each port:
*      - phase 2, differential loop (pm_dm_deg): the probes inject in antiphase. The
*        loop runs OTA inputs -> outputs -> Cf -> summing nodes, so the break at the ports cuts
*        it as the former break at the OTA's gates did; the CMFB's sense capacitors (CS, core
*        side) pass no differential signal to CMC.
*      - phase 2, common-mode loop (pm_cm_deg): the probes inject in phase. The SC CMFB senses
*        only the summing nodes (CS from INP, INN to CMC), so its loop runs summing-node common
*        mode -> CS -> CMC -> top sources -> output common mode -> Cf -> summing nodes and
*        passes the ports: the break there cuts the loop that the former break at CMC (inside
*        the core now) cut. It also cuts the common-mode path through the input pair and its
*        tail, which a break at CMC left closed and which held that break's |T| flat at about
*        10 below 10 kHz (with an ideal tail the break at CMC read as this one: |T| 118 at
*        1 kHz, 90.5 deg; typ, schematic, by hand on a copy of the first cut's deck, 2026-12-24).
*        cm_loop_100 is its |T| at 100 Hz (row cm_loop_gain).
*      - phase 1, the phase levels turned over: the OTA in unity feedback through the Cf reset
*        switches with MASS loaded (pm_reset_deg, R7), differential, antiphase as in phase 2.
*      - phase 2 again: the gain's change per picofarad more on MASS (imb_pct_pf, row
*        gain_imbalance; described at its runs below).
*      In the extracted core, wiring couples nodes that follow the outputs back to the OTA inside
*      the cell, where no port cuts them: the held node HP to INN (8 fF) and HN to INN (5 fF)
*      through CAZ and the closed S/H, and the outputs, nodes A and H to CMC (1.9 fF together).
*      CMC is the common-mode loop's high-gain node (about 5600 from CMC to the output common
*      mode at 100 Hz), so its 1.9 fF close a second common-mode loop inside the cell, which
*      holds the gain from the summing nodes' common mode to the outputs' to about
*      2 CS / 1.9 fF; with the CMFB's 2 pF sense capacitors the summing
*      nodes' common-mode loop reads 207-282 at 100 Hz extracted (signoff sim, 2026-12-25). The
*      first cut, whose CMC ran beside HN with 30 fF, read 4.9-6.1 at 1 kHz against 108-145 on
*      its schematic (layout/place.tcl now runs CMC between two VDD wires).
*   C  an output buffer at unity gain driving its filter, the comparator and the 2 pF load
*      (pm_buf_deg), broken at its inverting input.
* Each loop is measured by Middlebrook's double injection (a series voltage run and a shunt
* current run; T = (Tv*Ti - 1)/(Tv + Ti + 2)), which holds whatever the impedances on the two
* sides of the break: differential T from the probes' differences, common-mode T from their
* sums.
* Operating point (R6): tb/frozen.spice gives the floating nodes, CMC inside the core among
* them, their phase-1 DC point through bench-only 1 GH inductors. The deck prints the summing
* nodes, CMC and the CDS nodes A, and prints no margin for a phase whose summing nodes sit
* outside VCMI +- 20 mV or whose nodes A sit outside VCMO +- 5 mV, so that its rows fail: an
* inductor whose inner node name matched nothing (a new floating node) would leave CMC
* floating and the summing nodes off VCMI. Phase 1 also needs its phase levels at VDD and 0:
* the first cut set them from v(hi) after an ac analysis, which read 0, and measured the reset
* loop with every phase level at 0 V (doc/failures.md).
.include frozen.spice
.include refs.spice
* the supply is up from the start here: this bench needs an operating point
.param vdd0 = {vdd}
.option method=gear reltol=1e-4
* The CDS auto-zero (PHAZ) has PH1E's level in both frozen phases: its ports take ph1e, ph1eb.
* gap, gan: the core's ports INP, INN; inp, inn: the network's summing nodes.
XA vdd 0 vcmi vcmo vexh vexl gap gan inp inn outpa outna apa ana ph1 ph1b ph1e ph1eb ph1e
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

* A, a probe on each summing-node port: x = core port (load side), y = network summing node
* (driver side); driven in antiphase for the differential loops, in phase for the common-mode one
VXAP gap jap 0 ac 0
VYAP jap inp 0
IIAP 0 jap 0 ac 0
VXAN gan jan 0 ac 0
VYAN jan inn 0
IIAN 0 jan 0 ac 0
* C, at the P buffer's inverting input: x = gate, y = buffer output
VXC gc jc 0 ac 0
VYC jc boc 0
IIC 0 jc 0 ac 0
* The sensor envelope's imbalance (imb_pct_pf): a bench-only test current into MASS (the network's
* summing node inn), and a bench-only capacitor on MASS, 1 aF and then 1 pF more
IIMB 0 inn dc 0 ac 0
CIMB inn 0 1e-18

* The bias blocks' zero-current state is also a DC solution: these initial guesses (not
* constraints) start the operating point in the running state, as the start-up circuit does.
.nodeset v(xa.ib)=0.4 v(xa.xb.ng)=0.3 v(xa.xb.pg)={vdd-0.55} v(xc.xb.ng)=0.3 v(xc.xb.pg)={vdd-0.55}
.control
* ---- phase 2 ----
op
print v(inp) v(inn) v(outpa) v(outna) v(xa.xcore.cmc) v(xa.ib) v(apa) v(ana) v(vcmo) v(boc)
* the supply level for phase 1's levels, kept as a control variable: after an ac analysis v(hi)
* is the node's ac voltage, 0 (doc/failures.md)
let vv = v(hi)
set vv = "$&vv"
set ok2 = 0
if abs(v(inp) - 0.65) < 0.02 & abs(v(inn) - 0.65) < 0.02 & abs(v(apa) - v(vcmo)) < 0.005 & abs(v(ana) - v(vcmo)) < 0.005
  set ok2 = 1
end
* run 1: voltage injection on A's probes in antiphase (differential), and on C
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
* run 3: voltage injection on A's probes in phase (common mode)
alter @IIAP[acmag] = 0
alter @IIAN[acmag] = 0
alter @IIC[acmag] = 0
alter @VXAP[acmag] = 1
alter @VXAN[acmag] = 1
alter @VXAN[acphase] = 0
ac dec 40 100 1g
* run 4: current injection on them in phase
alter @VXAP[acmag] = 0
alter @VXAN[acmag] = 0
alter @IIAP[acmag] = 1
alter @IIAN[acmag] = 1
alter @IIAN[acphase] = 0
ac dec 40 100 1g
alter @IIAP[acmag] = 0
alter @IIAN[acmag] = 0
* ---- phase 1: the phase levels turned over ----
alter @VPH1[dc] = $vv
alter @VPH1B[dc] = 0
alter @VPH1E[dc] = $vv
alter @VPH1EB[dc] = 0
alter @VPH2[dc] = 0
alter @VPH2B[dc] = $vv
alter @VPH2S[dc] = 0
alter @VPH2SB[dc] = $vv
op
print v(inp) v(inn) v(outpa) v(outna) v(xa.xcore.cmc) v(xa.ib) v(apa) v(ana) v(vcmo)
print v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2s) v(ph2sb)
set ok1 = 0
if abs(v(inp) - 0.65) < 0.02 & abs(v(inn) - 0.65) < 0.02 & abs(v(apa) - v(vcmo)) < 0.005 & abs(v(ana) - v(vcmo)) < 0.005
  if abs(v(ph1) - v(hi)) < 0.001 & abs(v(ph1e) - v(hi)) < 0.001 & abs(v(ph2b) - v(hi)) < 0.001 & abs(v(ph2sb) - v(hi)) < 0.001
    set ok1 = 1
  end
end
* run 6: voltage injection on A's probes in antiphase; run 7: current injection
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
let tv = -(ac3.v(jap) + ac3.v(jan))/(ac3.v(gap) + ac3.v(gan))
let ti = (ac4.i(vyap) + ac4.i(vyan))/(-(ac4.i(vxap) + ac4.i(vxan)))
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
meas ac tcm_100 find mcm at=100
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
  let cm_loop_100 = tcm_100
  print pm_dm_deg pm_cm_deg cm_loop_100
else
  echo "phase 2: summing nodes outside VCMI +- 20 mV or nodes A outside VCMO +- 5 mV: no phase-2 margins printed"
end
if $ok1 = 1
  let pm_reset_deg = pm_reset
  print pm_reset_deg
else
  echo "phase 1: summing nodes outside VCMI +- 20 mV, nodes A outside VCMO +- 5 mV or phase levels not turned over: no phase-1 margin printed"
end
* ---- phase 2 again: the gain's change per picofarad more on MASS (imb_pct_pf) ----
* A MEMS die adds capacitance on MASS that the dummy on INP does not follow (tb/sensor.spice).
* Half of the sensor's charge is common mode on the summing nodes; whatever common mode the
* loop leaves there, times the capacitance that MASS has more than the dummy side, lands on Cf
* as a differential error, and the differential loop's feedback factor drops a little too.
* Read: a 1 A ac test current into MASS, the charge amplifier's output V(aop) - V(aon) at
* 100 Hz, where the OTA's loops have their full gain, with 1 aF and with 1 pF more on MASS:
* imb_pct_pf = 100 * (|V(1 pF)| / |V(1 aF)| - 1), per picofarad. Figure at Cf = 4 pF, the gain
* rows' setting. Printed only with the phase-2 operating point checked (ok3). The transient gain
* bench agrees: 5 pF more on the proof mass moved gain_pos by -0.059 % at typ and -0.077 % at fast
* (runs/sensor_sweep.txt of f0f67c3), -0.012 and -0.015 % a pF, against -0.0126 and -0.0156 here.
alter @VPH1[dc] = 0
alter @VPH1B[dc] = $vv
alter @VPH1E[dc] = 0
alter @VPH1EB[dc] = $vv
alter @VPH2[dc] = $vv
alter @VPH2B[dc] = 0
alter @VPH2S[dc] = $vv
alter @VPH2SB[dc] = 0
op
set ok3 = 0
if abs(v(inp) - 0.65) < 0.02 & abs(v(inn) - 0.65) < 0.02 & abs(v(apa) - v(vcmo)) < 0.005 & abs(v(ana) - v(vcmo)) < 0.005
  if abs(v(ph2) - v(hi)) < 0.001 & abs(v(ph2s) - v(hi)) < 0.001 & abs(v(ph1b) - v(hi)) < 0.001 & abs(v(ph1eb) - v(hi)) < 0.001
    set ok3 = 1
  end
end
alter @IIAP[acmag] = 0
alter @IIAN[acmag] = 0
alter @IIMB[acmag] = 1
ac lin 1 100 100
let g0 = mag(v(xa.aop) - v(xa.aon))
alter CIMB = 1.000001p
ac lin 1 100 100
let g1 = mag(v(xa.aop) - v(xa.aon))
let imb = 100*(g1/ac7.g0 - 1)
if $ok3 = 1
  let imb_pct_pf = imb
  print imb_pct_pf
else
  echo "phase 2 (again): summing nodes outside VCMI +- 20 mV, nodes A outside VCMO +- 5 mV or phase levels not back: no imb_pct_pf printed"
end
.endc
.end
