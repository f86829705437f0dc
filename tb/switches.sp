switches: R_on of each mid-rail switch at its node voltage, and its settling within its phase
* The blocks' own subcircuits (spice/cds.spice, spice/cmfb.spice, spice/feedback.spice), each
* held in one phase by static gate levels (0 or VDD), with the ends of the switch under test held
* by ideal sources at the node voltages the IP runs at, so that each is an ac ground:
*   VCMI = 0.65 V: the summing nodes, the OTA outputs in phase 1, the CMFB's sense side;
*   VCMO = 0.55 V: node A of the CDS in its auto-zero reset;
*   VCMO +- 0.2 V: node A and the held node in phase 2 (the S/H switch at 0.35 .. 0.75 V, in
*   0.1 V steps; its worst R_on is used);
*   VBP: the OTA's top-source mirror gate with 5 uA into IB (spice/ota.spice, from the operating
*   point at this corner), where the CMFB holds CMC and recharges its control side.
* One ac test current at 10 kHz into the switched node gives Y = 1/R_on + j*w*C: R_on = 1/Re(Y)
* and C = Im(Y)/w, the node's whole capacitance to ac ground with its junctions. Nodes inside a
* block are reached by name (xcr.ap); the test nodes of different configurations are on
* separate block copies, or on the two separate halves of one copy.
*   az     CDS A-reset (PHAZ), AP to VCMO;        tau = R_on * C(AP) (CAZ and the node)
*   sh     CDS S/H (PH2S), AP to HP;              tau = R_on * C(AP) C(HP) / (C(AP) + C(HP))
*   cm1    CMFB phase 1 (PH1E): CR from OUTN to CMC through two switches in series;
*                                                 tau = (R_on(RA-OUTN) + R_on(RB-CMC)) * C(RA)
*   cm2    CMFB phase 2 (PH2): CR from VCMI to VBP; tau = (R_on(RA-VCMI) + R_on(RB-VBP)) * C(RA)
*   cf     Cf reset (PH1), INN to OUTP at Cf = 4 pF (CF1 CF0 = 10); tau = R_on * C(INN), with
*          INN loaded as MASS is in the IP (spice/rocap.spice): the sensor's C1 and C2 to their
*          electrodes and its 1 pF pad (tb/sensor.spice), the trim array with every unit off, and
*          the 30 fF estimate of the route between blocks. Not in C here: the OTA's input gate and the CMFB's 1 pF
*          sense capacitor to CMC, which the whole-IP benches carry.
* Phase windows: the phase generator spice/phases.spice at 100 kHz and at 250 kHz (two copies,
* each clocked through a kit inverter, an ideal 5 uA into IB through 1 kohm (the bias block's
* corner spread of it, which moves the PH2S delay, is not in this bench), 1 pF on PH1 and PH2
* and 0.3 pF on the other outputs, as tb/blocks/phases_tb.sp), each phase's high time at VDD/2 in its
* second (100 kHz) or third (250 kHz) period: PHAZ, PH2S, PH1E, PH2, PH1. The clocks are fixed
* at 100 and 250 kHz, as the figures' names say; {fclk} is not used.
* Figures: r_*_kohm, c_*_pf, tau_*_ns, w_*_us (windows), n_*_100k and n_*_250k (window/tau), and
* min_tau_100k, min_tau_250k, the least over the switches (0.1 % settling needs 6.9).
* A measure that finds no point prints an Error line and ends ngspice with exit code 1.
* The core's blocks are read from their schematics (these includes; ota, cmfb and cds are not
* cells of their own), so the core's extracted wiring on node A and the summing nodes is not in
* C here; the feedback block and the trim array are cells, and signoff gives their extraction.
.include ../spice/cds.spice
.include ../spice/cmfb.spice
.include ../spice/feedback.spice
.include ../spice/phases.spice
.include ../spice/ota.spice
.include ../spice/trim.spice
.include sensor.spice
.option method=gear reltol=1e-4 rshunt=1e12
* rshunt as in tb/blocks/phases_tb.sp (gear stopped at the slow corner without it); 1 pS on
* every node is over a million times below the smallest R_on conductance measured here (5 uS).

Vsup VDD 0 {vdd}
VHI HI 0 {vdd}
VLO LO 0 0
VCMI VCMI 0 0.65
VCMO VCMO 0 0.55
* VBP: the OTA's top-source mirror gate, copied by an ideal VCVS, so that VBP is an ac ground
* (CMC on VBP: the top sources at their nominal current)
IIB VDD IBOTA 5u
XOTA VDD 0 VCMI VCMI VCMI VCMI VBPOTA IBOTA VBPOTA ota
EVBP VBP 0 VBPOTA 0 1
* S/H node voltages: VCMO +- 0.2 V in 0.1 V steps, one block copy each
VSH1 VSH1 0 0.35
VSH2 VSH2 0 0.45
VSH3 VSH3 0 0.55
VSH4 VSH4 0 0.65
VSH5 VSH5 0 0.75
* a DC path for the floating held nodes of the reset copy (1 Gohm, 16000 times the 0.5 pF
* reactance at 10 kHz)
VHB HB 0 0.55
RHP HB CRHP 1g
RHN HB CRHN 1g

* --- CDS, auto-zero reset on (PHAZ = VDD), S/H open: AP's R_on and C; HN's C ---
XCR VDD 0 VCMI VCMI CRHP CRHN VCMO HI LO LO HI cds
IAZ 0 xcr.ap dc 0 ac 1
IHN 0 CRHN dc 0 ac 1
* --- CDS, S/H on (PH2S = VDD), reset open: held nodes at VSHk; AP's R_on to HP ---
XCS1 VDD 0 VCMI VCMI VSH1 VSH1 VCMO LO HI HI LO cds
XCS2 VDD 0 VCMI VCMI VSH2 VSH2 VCMO LO HI HI LO cds
XCS3 VDD 0 VCMI VCMI VSH3 VSH3 VCMO LO HI HI LO cds
XCS4 VDD 0 VCMI VCMI VSH4 VSH4 VCMO LO HI HI LO cds
XCS5 VDD 0 VCMI VCMI VSH5 VSH5 VCMO LO HI HI LO cds
ISH1 0 xcs1.ap dc 0 ac 1
ISH2 0 xcs2.ap dc 0 ac 1
ISH3 0 xcs3.ap dc 0 ac 1
ISH4 0 xcs4.ap dc 0 ac 1
ISH5 0 xcs5.ap dc 0 ac 1
* --- CMFB in phase 1 (PH1E = VDD): RA1 to OUTN (R_on, C(RA1)); RB2 to CMC (R_on) ---
XM1 VDD 0 VCMI VCMI VCMI VCMI VBP VCMI VBP HI LO LO HI cmfb
IM1A 0 xm1.ra1 dc 0 ac 1
IM1B 0 xm1.rb2 dc 0 ac 1
* --- CMFB in phase 2 (PH2 = VDD): RA1 to VCMI; RB2 to VBP ---
XM2 VDD 0 VCMI VCMI VCMI VCMI VBP VCMI VBP LO HI HI LO cmfb
IM2A 0 xm2.ra1 dc 0 ac 1
IM2B 0 xm2.rb2 dc 0 ac 1
* --- feedback at Cf = 4 pF (CF1 = 1, CF0 = 0, CALF = 0), reset on (PH1 = VDD): INN to OUTP ---
XF VDD 0 VCMI FINN VCMI VCMI HI LO LO HI LO feedback
ICF 0 FINN dc 0 ac 1
* what else sits on MASS in the IP (spice/rocap.spice, tb/env.spice), so that C(FINN) is the
* node's whole capacitance: the sensor (C1 = C2 = 5 pF, dC = 0) with its electrodes at their
* phase-1 levels from ideal sources, since the drive block holds them through about 300 ohm
* and the 1 kohm references, an ac ground against 5 pF at 10 kHz; its 1 pF pad on MASS. (That
* resistance is in series with C1 and C2 while INN settles; tau_cf leaves it out.)
VEXH VEXH 0 0.9
VEXL VEXL 0 0.3
XSENS VEXH VEXL FINN 0 0 sensor c0=5p mis=0
* the trim array, T5..T0 = 0: its 31 units of 10 fF with their bottom plates on the bit
* drivers at VEXL (phase 1: PH2 = 0); the code moves no capacitance, only which way a unit steps
XTRIM VDD 0 FINN LO LO LO LO LO LO LO HI VEXH VEXL trim
* the IP's estimate of the route on MASS between the blocks (CWMASS in spice/rocap.spice)
CWF FINN 0 30f

* --- phase generators at 100 kHz (nodes *_1) and 250 kHz (nodes *_2) ---
* Their own supply VDDP ramps from 0 V in 1 us: unpowered at the operating point, they leave the
* ac point's operating point to the switch fixtures (with both generators powered it failed at
* slowcold_pbcs), and they start from 0 V in the transient, as in the IP at power-up.
VSUPP VDDP 0 PWL(0 0 1u {vdd})
VCK1 CKN_1 0 PULSE({vdd} 0 5u 1n 1n {5u-1n} 10u)
XICK1 CLK_1 CKN_1 VDDP 0 sg13g2_inv_1
IIB1 VDDP IBS_1 5u
RIB1 IBS_1 IB_1 1k
XP1 VDDP 0 CLK_1 IB_1 PH1_1 PH1B_1 PH1E_1 PH1EB_1 PHAZ_1 PHAZB_1 PH2_1 PH2B_1 PH2S_1 PH2SB_1
+ PH2E_1 PH2EB_1 STB_1 phases
VCK2 CKN_2 0 PULSE({vdd} 0 2u 1n 1n {2u-1n} 4u)
XICK2 CLK_2 CKN_2 VDDP 0 sg13g2_inv_1
IIB2 VDDP IBS_2 5u
RIB2 IBS_2 IB_2 1k
XP2 VDDP 0 CLK_2 IB_2 PH1_2 PH1B_2 PH1E_2 PH1EB_2 PHAZ_2 PHAZB_2 PH2_2 PH2B_2 PH2S_2 PH2SB_2
+ PH2E_2 PH2EB_2 STB_2 phases
CPH1_1 PH1_1 0 1p
CPH2_1 PH2_1 0 1p
CPH1B_1 PH1B_1 0 0.3p
CPH2B_1 PH2B_1 0 0.3p
CPH1E_1 PH1E_1 0 0.3p
CPH1EB_1 PH1EB_1 0 0.3p
CPHAZ_1 PHAZ_1 0 0.3p
CPHAZB_1 PHAZB_1 0 0.3p
CPH2E_1 PH2E_1 0 0.3p
CPH2EB_1 PH2EB_1 0 0.3p
CPH2S_1 PH2S_1 0 0.3p
CPH2SB_1 PH2SB_1 0 0.3p
CSTB_1 STB_1 0 0.3p
CPH1_2 PH1_2 0 1p
CPH2_2 PH2_2 0 1p
CPH1B_2 PH1B_2 0 0.3p
CPH2B_2 PH2B_2 0 0.3p
CPH1E_2 PH1E_2 0 0.3p
CPH1EB_2 PH1EB_2 0 0.3p
CPHAZ_2 PHAZ_2 0 0.3p
CPHAZB_2 PHAZB_2 0 0.3p
CPH2E_2 PH2E_2 0 0.3p
CPH2EB_2 PH2EB_2 0 0.3p
CPH2S_2 PH2S_2 0 0.3p
CPH2SB_2 PH2SB_2 0 0.3p
CSTB_2 STB_2 0 0.3p

.control
set num_threads=1
let bad = 0
* results live in the constant plot, so that each analysis's plot may come and go
let vbp_v = 0
let r_az_kohm = 0
let c_a_pf = 0
let c_h_pf = 0
let r_sh_kohm = 0
let v_sh_worst = 0
let r_cm_outn_kohm = 0
let r_cm_cmc_kohm = 0
let r_cm_vcmi_kohm = 0
let r_cm_vbp_kohm = 0
let c_r_pf = 0
let r_cf_kohm = 0
let c_cf_pf = 0
let w = 2*pi*1e4

* every switch at its node voltage, in one ac point
ac lin 1 1e4 1e4
let y = 1/v(xcr.ap)
let r_az_kohm = 1e-3/real(y)
let c_a_pf = 1e12*imag(y)/w
let y = 1/v(crhn)
let c_h_pf = 1e12*imag(y)/w
let y = 1/v(xm1.ra1)
let r_cm_outn_kohm = 1e-3/real(y)
let c_r_pf = 1e12*imag(y)/w
let y = 1/v(xm1.rb2)
let r_cm_cmc_kohm = 1e-3/real(y)
let y = 1/v(xm2.ra1)
let r_cm_vcmi_kohm = 1e-3/real(y)
let y = 1/v(xm2.rb2)
let r_cm_vbp_kohm = 1e-3/real(y)
let y = 1/v(finn)
let r_cf_kohm = 1e-3/real(y)
let c_cf_pf = 1e12*imag(y)/w
* the S/H: its worst R_on over VCMO +- 0.2 V
let y = 1/v(xcs1.ap)
let r = 1e-3/real(y)
if r gt r_sh_kohm
  let r_sh_kohm = r
  let v_sh_worst = 0.35
end
let y = 1/v(xcs2.ap)
let r = 1e-3/real(y)
if r gt r_sh_kohm
  let r_sh_kohm = r
  let v_sh_worst = 0.45
end
let y = 1/v(xcs3.ap)
let r = 1e-3/real(y)
if r gt r_sh_kohm
  let r_sh_kohm = r
  let v_sh_worst = 0.55
end
let y = 1/v(xcs4.ap)
let r = 1e-3/real(y)
if r gt r_sh_kohm
  let r_sh_kohm = r
  let v_sh_worst = 0.65
end
let y = 1/v(xcs5.ap)
let r = 1e-3/real(y)
if r gt r_sh_kohm
  let r_sh_kohm = r
  let v_sh_worst = 0.75
end
destroy all

* phase windows
save v(vdd) v(vbpota) v(phaz_1) v(ph2s_1) v(ph1e_1) v(ph2_1) v(ph1_1) v(phaz_2) v(ph2s_2) v(ph1e_2)
+ v(ph2_2) v(ph1_2)
tran 1n 25u 0 20n
let half = v(vdd)[0]/2
let vbp_v = v(vbpota)[0]
* each phase's first rise after 10 us (100 kHz) or 8 us (250 kHz), then its next fall; a
* measure that finds no point leaves its sentinel at -1
let from1 = 10u
let from2 = 8u
let r1_phaz = -1
let f1_phaz = -1
meas tran r1_phaz when v(phaz_1)=half rise=1 from=from1
meas tran f1_phaz when v(phaz_1)=half fall=1 from=r1_phaz
let r2_phaz = -1
let f2_phaz = -1
meas tran r2_phaz when v(phaz_2)=half rise=1 from=from2
meas tran f2_phaz when v(phaz_2)=half fall=1 from=r2_phaz
let r1_ph2s = -1
let f1_ph2s = -1
meas tran r1_ph2s when v(ph2s_1)=half rise=1 from=from1
meas tran f1_ph2s when v(ph2s_1)=half fall=1 from=r1_ph2s
let r2_ph2s = -1
let f2_ph2s = -1
meas tran r2_ph2s when v(ph2s_2)=half rise=1 from=from2
meas tran f2_ph2s when v(ph2s_2)=half fall=1 from=r2_ph2s
let r1_ph1e = -1
let f1_ph1e = -1
meas tran r1_ph1e when v(ph1e_1)=half rise=1 from=from1
meas tran f1_ph1e when v(ph1e_1)=half fall=1 from=r1_ph1e
let r2_ph1e = -1
let f2_ph1e = -1
meas tran r2_ph1e when v(ph1e_2)=half rise=1 from=from2
meas tran f2_ph1e when v(ph1e_2)=half fall=1 from=r2_ph1e
let r1_ph2 = -1
let f1_ph2 = -1
meas tran r1_ph2 when v(ph2_1)=half rise=1 from=from1
meas tran f1_ph2 when v(ph2_1)=half fall=1 from=r1_ph2
let r2_ph2 = -1
let f2_ph2 = -1
meas tran r2_ph2 when v(ph2_2)=half rise=1 from=from2
meas tran f2_ph2 when v(ph2_2)=half fall=1 from=r2_ph2
let r1_ph1 = -1
let f1_ph1 = -1
meas tran r1_ph1 when v(ph1_1)=half rise=1 from=from1
meas tran f1_ph1 when v(ph1_1)=half fall=1 from=r1_ph1
let r2_ph1 = -1
let f2_ph1 = -1
meas tran r2_ph1 when v(ph1_2)=half rise=1 from=from2
meas tran f2_ph1 when v(ph1_2)=half fall=1 from=r2_ph1
foreach m r1_phaz f1_phaz r2_phaz f2_phaz r1_ph2s f1_ph2s r2_ph2s f2_ph2s r1_ph1e f1_ph1e r2_ph1e f2_ph1e r1_ph2 f1_ph2 r2_ph2 f2_ph2 r1_ph1 f1_ph1 r2_ph1 f2_ph1
  if $m le 0
    echo Error: switches: measure $m found no point
    let bad = 1
  end
end
if bad gt 0
  quit 1
end
let w_phaz_100k_us = 1e6*(f1_phaz - r1_phaz)
let w_ph2s_100k_us = 1e6*(f1_ph2s - r1_ph2s)
let w_ph1e_100k_us = 1e6*(f1_ph1e - r1_ph1e)
let w_ph2_100k_us = 1e6*(f1_ph2 - r1_ph2)
let w_ph1_100k_us = 1e6*(f1_ph1 - r1_ph1)
let w_phaz_250k_us = 1e6*(f2_phaz - r2_phaz)
let w_ph2s_250k_us = 1e6*(f2_ph2s - r2_ph2s)
let w_ph1e_250k_us = 1e6*(f2_ph1e - r2_ph1e)
let w_ph2_250k_us = 1e6*(f2_ph2 - r2_ph2)
let w_ph1_250k_us = 1e6*(f2_ph1 - r2_ph1)

let tau_az_ns = r_az_kohm*c_a_pf
let tau_sh_ns = r_sh_kohm*c_a_pf*c_h_pf/(c_a_pf + c_h_pf)
let tau_cm1_ns = (r_cm_outn_kohm + r_cm_cmc_kohm)*c_r_pf
let tau_cm2_ns = (r_cm_vcmi_kohm + r_cm_vbp_kohm)*c_r_pf
let tau_cf_ns = r_cf_kohm*c_cf_pf
let n_az_100k = 1e3*w_phaz_100k_us/tau_az_ns
let n_sh_100k = 1e3*w_ph2s_100k_us/tau_sh_ns
let n_cm1_100k = 1e3*w_ph1e_100k_us/tau_cm1_ns
let n_cm2_100k = 1e3*w_ph2_100k_us/tau_cm2_ns
let n_cf_100k = 1e3*w_ph1_100k_us/tau_cf_ns
let n_az_250k = 1e3*w_phaz_250k_us/tau_az_ns
let n_sh_250k = 1e3*w_ph2s_250k_us/tau_sh_ns
let n_cm1_250k = 1e3*w_ph1e_250k_us/tau_cm1_ns
let n_cm2_250k = 1e3*w_ph2_250k_us/tau_cm2_ns
let n_cf_250k = 1e3*w_ph1_250k_us/tau_cf_ns
let all100 = vector(5)
let all100[0] = n_az_100k
let all100[1] = n_sh_100k
let all100[2] = n_cm1_100k
let all100[3] = n_cm2_100k
let all100[4] = n_cf_100k
let all250 = vector(5)
let all250[0] = n_az_250k
let all250[1] = n_sh_250k
let all250[2] = n_cm1_250k
let all250[3] = n_cm2_250k
let all250[4] = n_cf_250k
let min_tau_100k = vecmin(all100)
let min_tau_250k = vecmin(all250)
print vbp_v r_az_kohm r_sh_kohm v_sh_worst r_cm_outn_kohm r_cm_cmc_kohm r_cm_vcmi_kohm r_cm_vbp_kohm r_cf_kohm
print c_a_pf c_h_pf c_r_pf c_cf_pf
print tau_az_ns tau_sh_ns tau_cm1_ns tau_cm2_ns tau_cf_ns
print w_phaz_100k_us w_ph2s_100k_us w_ph1e_100k_us w_ph2_100k_us w_ph1_100k_us
print w_phaz_250k_us w_ph2s_250k_us w_ph1e_250k_us w_ph2_250k_us w_ph1_250k_us
print n_az_100k n_sh_100k n_cm1_100k n_cm2_100k n_cf_100k
print n_az_250k n_sh_250k n_cm1_250k n_cm2_250k n_cf_250k
print min_tau_100k min_tau_250k
.endc
.end
