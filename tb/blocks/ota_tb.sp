ota_tb: open-loop gain of the OTA at the centre and over the phase-2 output swing, headroom
* Run: tclsh scripts/ngrun.tcl CORNER tb/blocks/ota_tb.sp [vdd=1.08]. 5 uA into IB, inputs at
* VCMI = 0.65 V, 2 pF on each output: the phase-2 load at Cf = 1 pF is about 1.4 pF a side (CAZ
* 4 pF in series with CH 0.5 pF, 0.44 pF; Cf 1 pF in series with the 11 pF summing node, 0.92
* pF), so 2 pF bounds it.
* Bench-only loops (B sources):
*   - DC operating point: each output is pinned through a 1 GH inductor to its target (VOP,
*     VON); a servo on the currents in the two inductors sets the differential input and CMC
*     until the OTA itself carries its outputs there (loop gains about 3e4 and 3e3, each bounded
*     by a tanh to +-0.1 V and +-0.3 V: unbounded, the operating point settled with CMC at
*     -190 V). The servo reaches the inputs and CMC through 1 GH into 1 F, so it is open above a
*     few microhertz.
*   - ac: CMC = VBP + 10 * (error). VK = 1 holds the output common mode at 0.65 V (the centre
*     point); VK = 0 holds OUTN at 0.65 V, as the charge amplifier does in phase 2,
*     where the CMFB holds the summing nodes at VCMI, OUTN follows INP through its Cf and OUTP
*     alone carries the signal: the gain read there is the one that the OUTP half sets.
* Figures:
*   cmc_minus_vbp_mv  the CMC that the OTA needs beyond VBP, its top-source mirror gate (the
*                     SC CMFB's residue), centre
*   idd_ua            current from VDD, centre
*   a0_db ugb_hz pm_ol_deg  centre, output common mode held: gain at 10 Hz, unity-gain
*                     frequency and phase margin (phase at UGB + 180)
*   a0_m14_db .. a0_p14_db  gain at 10 Hz with OUTN = 0.65 V and OUTP = 0.65 V -0.14, -0.07, 0,
*                     +0.07, +0.14 V (m = minus, p = plus)
*   a0_min_db         the smallest of the five; a0_change_pct = 100 * (max - min) / max over them
*   hr_m3_mv .. hr_m6_mv  Vds - Vdsat (PSP's vdss) of M3..M6 at OUTP = 0.79 V: M4 and M6 are the
*                     OUTP half's top source and cascode
*   hr_m8_mv hr_m10_mv    the same for the OUTP half's NMOS cascode and bottom source (M10A) at
*                     OUTP = 0.51 V
*   vsd_fold_mv       VDD - V(F2), the top source's drain-source voltage, at OUTP = 0.79 V
.include $ROOT/spice/ota.spice
vdd vdd 0 {vdd}
ib vdd ib 5u
vcm cm 0 0.65
vk k 0 1
vop pp 0 0.65
von pn 0 0.65
lop outp pp 1G
lon outn pn 1G
vin vac 0 0 ac 1
bfb fb 0 v = 0.1*tanh(-1e9*(i(vop) - i(von)))
lfb fb fbl 1G
cfb fbl 0 1
bfc fc 0 v = 0.3*tanh(1e8*(i(vop) + i(von)))
lfc fc fcl 1G
cfc fcl 0 1
binp inp 0 v = v(cm) + 0.5*v(fbl) + 0.5*v(vac)
binn inn 0 v = v(cm) - 0.5*v(fbl) - 0.5*v(vac)
x1 vdd 0 inp inn outp outn cmc ib vbp ota
bcmc cmc 0 v = v(vbp) + v(fcl) + 10*(v(k)*(v(outp) + v(outn) - 1.3) + (1 - v(k))*2*(v(outn) - 0.65))
cl1 outp 0 2p
cl2 outn 0 2p
.control
* --- centre, output common mode held (op1, ac1) ---
op
let cmc_minus_vbp_mv = 1e3*(v(cmc) - v(vbp))
let idd_ua = -1e6*i(vdd)
print cmc_minus_vbp_mv idd_ua
print v(x1.f1) v(x1.s1) v(x1.tail) v(x1.vcp) v(x1.vbp) v(x1.vcn)
ac dec 20 10 1g
let ad = v(outp) - v(outn)
let adb = vdb(ad)
let aph = 180/pi*cph(ad)
meas ac a0_db find adb at=10
meas ac ugb_hz when adb=0
meas ac ph_ugb find aph at=ugb_hz
let pm_ol_deg = 180 + ph_ugb
print pm_ol_deg
* --- the phase-2 swing: OUTN held at VCMI, OUTP - OUTN stepped (op2 ac2 .. op6 ac6) ---
alter vk dc = 0
alter vop dc = 0.51
op
print v(outp) v(outn)
let hr_m8_mv = 1e3*(@n.x1.xm8.nsg13_lv_nmos[vds] - @n.x1.xm8.nsg13_lv_nmos[vdss])
let hr_m10_mv = 1e3*(@n.x1.xm10a.nsg13_lv_nmos[vds] - @n.x1.xm10a.nsg13_lv_nmos[vdss])
print hr_m8_mv hr_m10_mv
ac lin 1 10 10
alter vop dc = 0.58
op
ac lin 1 10 10
alter vop dc = 0.65
op
ac lin 1 10 10
alter vop dc = 0.72
op
ac lin 1 10 10
alter vop dc = 0.79
op
print v(outp) v(outn) v(x1.f1) v(x1.f2) v(x1.vcp)
let hr_m3_mv = 1e3*(@n.x1.xm3.nsg13_lv_pmos[vds] - @n.x1.xm3.nsg13_lv_pmos[vdss])
let hr_m4_mv = 1e3*(@n.x1.xm4.nsg13_lv_pmos[vds] - @n.x1.xm4.nsg13_lv_pmos[vdss])
let hr_m5_mv = 1e3*(@n.x1.xm5.nsg13_lv_pmos[vds] - @n.x1.xm5.nsg13_lv_pmos[vdss])
let hr_m6_mv = 1e3*(@n.x1.xm6.nsg13_lv_pmos[vds] - @n.x1.xm6.nsg13_lv_pmos[vdss])
let vsd_fold_mv = 1e3*(v(vdd) - v(x1.f2))
print hr_m3_mv hr_m4_mv hr_m5_mv hr_m6_mv vsd_fold_mv
ac lin 1 10 10
* the servo must have brought the pinning currents under 10 nA each, 0.2 % of a branch (a
* failed servo leaves the figures meaningless)
let e2 = abs(op2.i(vop)) + abs(op2.i(von))
let e6 = abs(op6.i(vop)) + abs(op6.i(von))
if e2 > 20e-9 | e6 > 20e-9
  echo "ota_tb: the swing servo missed its target: no swing figures"
else
  let g1 = mag(ac2.v(outp) - ac2.v(outn))
  let g2 = mag(ac3.v(outp) - ac3.v(outn))
  let g3 = mag(ac4.v(outp) - ac4.v(outn))
  let g4 = mag(ac5.v(outp) - ac5.v(outn))
  let g5 = mag(ac6.v(outp) - ac6.v(outn))
  let a0_m14_db = db(g1)
  let a0_m07_db = db(g2)
  let a0_p00_db = db(g3)
  let a0_p07_db = db(g4)
  let a0_p14_db = db(g5)
  let gv = vector(5)
  let gv[0] = g1
  let gv[1] = g2
  let gv[2] = g3
  let gv[3] = g4
  let gv[4] = g5
  let gmin = vecmin(gv)
  let gmax = vecmax(gv)
  let a0_min_db = db(gmin)
  let a0_change_pct = 100*(gmax - gmin)/gmax
  print a0_m14_db a0_m07_db a0_p00_db a0_p07_db a0_p14_db a0_min_db a0_change_pct
end
.endc
.end
