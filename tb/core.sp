Rocap core bench: gain of the drawn core from the sensor to the held CDS output, and its settling before the auto-zero
* The core as signoff gives it (extracted from build/layout/core.gds; with --schematic,
* spice/core.spice), with the schematic feedback block at Cf = 4 pF (CF1 CF0 = 10, CALF = 0),
* the sensor (tb/sensor.spice) and its electrode drivers (spice/drive.spice), the phase
* generator (spice/phases.spice, PHAZ included) and the bias block (spice/bias.spice): every
* connection between the IP's blocks is the IP's own, with no ideal source, switch or amplifier
* between them. The trim array is left out: at code 0 it moves no charge, and its 0.3 pF on
* MASS (3 % of the summing node's capacitance) goes with it. The supply ramps from
* 0 V and every node starts at 0 V (tb/refs.spice, uic); references through 1 kohm, logic pins
* through 10 kohm, the clock through a kit inverter (as tb/env.spice).
* dC = +100 fF for 12 periods (power-up, bias, CMFB and CDS settling), then -100 fF for 6,
* stepping in phase 1 (CLK high, the reset). The CDS memory keeps 1/9 of the last period, so
* 5 periods after the step the held value is within 1e-4 of its settled one. V(HP) - V(HN) is
* averaged over the hold of the last period of each level (PH2S opens at CLK rising, (k+1/2)*tp).
* Figure: err_pct = 100 * ((vpos - vneg) / (4 * 100 fF * Vp / Cf) - 1), with Cf = 4 units at
* this corner's cap_cmim value (as tb/gain.sp; 1 unit with the parameter cf1 = 0) and
* Vp = VEXH - VEXL; vpos_mv, vneg_mv, cf_pf. The feedback block's schematic has its unit A drawn
* 17 fF small for the wiring that its layout adds (spice/feedback.spice), so here, on the
* schematic, Cf at 4 pF is 0.43 % under 4 units and err_pct reads about 0.4 % less negative than
* the drawn block would give (the whole-IP benches simulate the drawn block).
* Settling before the auto-zero (design review F8): in period 9 (dC = +100 fF, settled), a
* bench-only current into the summing nodes puts a differential charge of +-50 fC on them as
* the Cf reset opens (I = -+qaz * d(V(PH1 through 20 ns))/dt / VDD, switched on only around that
* edge), which the OTA's outputs then settle from, as from the reset's own kT/C and
* injection. Delta(t) = V(aop) - V(aon) at t less the same at t - tp (the period before, with no
* charge) is the step it leaves. az_settle_pct = 100 * (Delta(t_az) - Delta(t_az - 0.5 us)) /
* Delta(t_az), its change over the last 0.5 us before PHAZ falls (t_az): for a settling
* R exp(-t/tau), that change is R (exp(0.5 us/tau) - 1) at t_az, at least the step R still to
* come for any tau up to 0.72 us (0.5 us / ln 2; the charge amplifier's is 0.1-0.3 us), so the
* figure bounds the remaining step from above. Then the code goes to Cf = 1 pF inside period 18's
* reset (as the logic moves its outputs, on PH1's rise), period 19 is the reference and period
* 20 takes the same test charge: az_settle_1p_pct, az_drift_1p_pct, az_step_1p_mv. Rows
* az_settle (Cf = 4 pF) and az_settle_1p (1 pF), each within +-0.1 %, from one run; the 1 pF
* case adds 3.6 periods to the run where a run of its own would take 18. az_drift_pct = 100 * (Delta(end) - Delta(t_az)) / Delta(t_az), the
* step's change over the next phase 2 (Delta(end) just before PH2 falls), is printed beside it:
* not settling but the held charge's drift (leakage at 85 C), which the auto-zero does not see.
.include ../spice/feedback.spice
.include ../spice/drive.spice
.include ../spice/phases.spice
.include ../spice/bias.spice
.include sensor.spice
.param tp = {1/fclk}
* bench-only breakpoints through each period's switch events (tb/steps.tcl): without them the
* slow corner stopped with "timestep too small" as PH1 rose (105 us)
.include steps.spice
.option method=gear reltol=1e-4 itl4=100
.include refs.spice
* clock: 1 ns edges into a kit inverter, so CLK high (phase 1) is the source low; held high
* through the supply ramp, then running from tclk0 (tb/refs.spice)
.param tclk0 = {ceil(tramp/tp - 1e-6)*tp}
VCLKS clkn 0 pulse(0 {vdd} {tclk0} 1n 1n {tp/2-1n} {tp})
XCLK clk clkn vdd 0 sg13g2_inv_1
* logic pins: Cf = 4 pF (cf1 = 1; 1 pF with cf1 = 0) to period 18, then 1 pF, no calibration
.param cf1 = 1
VCF1 cf1s 0 pwl(0 {cf1*vdd} {18.52*tp} {cf1*vdd} {18.52*tp+10n} 0)
RCF1 cf1s cf1 10k
RCF0 0 cf0 10k
RCALF 0 calf 10k
* the sensor, moved by the node dc_pf (1 V = 1 pF)
VDCS dc_pf 0 pwl(0 0.1 {11.75*tp} 0.1 {11.75*tp+100n} -0.1)
XSENS e1 e2 mass dc_pf 0 sensor c0=5p mis=0
* the IP's blocks around the core, connected as in spice/rocap.spice
xbias vdd 0 ibota ibbufp ibbufn ibph ispare bias
xph vdd 0 clk ibph ph1 ph1b ph1e ph1eb phaz phazb ph2 ph2b ph2s ph2sb ph2e ph2eb stb phases
xdrv vdd 0 e1 e2 ph2 ph2b vexh vexl drive
xfb vdd 0 inp mass aop aon cf1 cf0 calf ph1 ph1b feedback
xcore vdd 0 inp mass aop aon ibota vcmi vcmo hp hn ph1e ph1eb phaz phazb ph2 ph2b ph2s ph2sb
+ core
* Cf unit: 25.77 um square (spice/feedback.spice) at this corner's cap_cmim area value
.param cfu = {cap_carea*25.77*25.77 + 40e-18*4*25.77}
* the held CDS output, V(HP) - V(HN), as a node (bench-only)
BVDH vdh 0 V = V(hp) - V(hn)
.save v(vdh) v(aop) v(aon) v(phaz) v(ph2) v(ptp) v(pvdd) v(pcf)
* the auto-zero test charge: windows around the PH1 fall of period 9 (Cf = 4 pF) and of period
* 20 (1 pF), 0.5-2 us after CLK rises
.param qaz = 50e-15
VWAZ waz 0 pwl(0 0 {9.5*tp+0.5u} 0 {9.5*tp+0.51u} 1 {9.5*tp+2u} 1 {9.5*tp+2.01u} 0
+ {20.5*tp+0.5u} 0 {20.5*tp+0.51u} 1 {20.5*tp+2u} 1 {20.5*tp+2.01u} 0)
* driven by an ideal copy of PH1 through 20 ns (so that the charge arrives as the reset switch
* turns off, over the 60 ns after its edge, not while it still conducts), no load on PH1
EAZ ph1c 0 ph1 0 1
RAZ ph1c ph1d 20k
CAZD ph1d 0 1p
BAZP 0 inp I = -{qaz/vdd}*V(waz)*ddt(V(ph1d))
BAZN 0 mass I = {qaz/vdd}*V(waz)*ddt(V(ph1d))
* the period and the supply as node voltages, for the control section
VPTP ptp 0 {tp}
VPVDD pvdd 0 {vdd}
.tran 100n {21.6*tp} uic
* Cf at this corner and code, as a node voltage for the control section
VPCF pcf 0 {(1+3*cf1)*cfu}
.control
run
let cfv = v(pcf)[0]
let tpv = v(ptp)[0]
let p1 = 11.55*tpv
let p2 = 11.95*tpv
let n1 = 17.55*tpv
let n2 = 17.95*tpv
meas tran vpos avg v(vdh) from=$&p1 to=$&p2
meas tran vneg avg v(vdh) from=$&n1 to=$&n2
let vpos_mv = vpos*1e3
let vneg_mv = vneg*1e3
let cf_pf = cfv*1e12
let err_pct = 100*((vpos - vneg)/(4*100e-15*(0.9 - 0.3)/cfv) - 1)
print vpos_mv vneg_mv cf_pf err_pct
let vd = v(aop) - v(aon)
let half = v(pvdd)[0]/2
* The settling after the test charge of period K (9: Cf = 4 pF; 20: 1 pF): PHAZ's fall at the
* end of period K's phase 1 and PH2's fall at the end of period K+1's phase 2; each reading
* less the same instant one period earlier, with no charge. Read 5 ns before PHAZ's half-way
* crossing, as its switch begins to open: CAZ keeps the output of that instant, and the edge
* itself kicks the outputs through CAZ.
* (Each measure has a name of its own: a measure that finds no point leaves its vector undefined,
* and the lines that use it then stop the run with an error.)
* Cf = 4 pF, test charge in period 9
let from_az = 9.9*tpv
let from_end = 10.3*tpv
meas tran t_az when v(phaz)=half fall=1 from=$&from_az
meas tran t_end when v(ph2)=half fall=1 from=$&from_end
let t_end0 = t_end - 10n
let t_end1 = t_end0 - tpv
let t_azs = t_az - 5n
let t_azs0 = t_azs - tpv
let t_azh = t_az - 0.5u
let t_azh0 = t_azh - tpv
meas tran v_az find vd at=$&t_azs
meas tran v_az0 find vd at=$&t_azs0
meas tran v_azh find vd at=$&t_azh
meas tran v_azh0 find vd at=$&t_azh0
meas tran v_end find vd at=$&t_end0
meas tran v_end0 find vd at=$&t_end1
let step_end = v_end - v_end0
let step_az = v_az - v_az0
let step_azh = v_azh - v_azh0
let az_step_mv = 1e3*step_az
let az_settle_pct = 100*(step_az - step_azh)/step_az
let az_drift_pct = 100*(step_end - step_az)/step_az
print az_step_mv az_settle_pct az_drift_pct
* Cf = 1 pF, test charge in period 20
let from_az_1p = 20.9*tpv
let from_end_1p = 21.3*tpv
meas tran t_az_1p when v(phaz)=half fall=1 from=$&from_az_1p
meas tran t_end_1p when v(ph2)=half fall=1 from=$&from_end_1p
let t_end0_1p = t_end_1p - 10n
let t_end1_1p = t_end0_1p - tpv
let t_azs_1p = t_az_1p - 5n
let t_azs0_1p = t_azs_1p - tpv
let t_azh_1p = t_az_1p - 0.5u
let t_azh0_1p = t_azh_1p - tpv
meas tran v_az_1p find vd at=$&t_azs_1p
meas tran v_az0_1p find vd at=$&t_azs0_1p
meas tran v_azh_1p find vd at=$&t_azh_1p
meas tran v_azh0_1p find vd at=$&t_azh0_1p
meas tran v_end_1p find vd at=$&t_end0_1p
meas tran v_end0_1p find vd at=$&t_end1_1p
let step_end_1p = v_end_1p - v_end0_1p
let step_az_1p = v_az_1p - v_az0_1p
let step_azh_1p = v_azh_1p - v_azh0_1p
let az_step_1p_mv = 1e3*step_az_1p
let az_settle_1p_pct = 100*(step_az_1p - step_azh_1p)/step_az_1p
let az_drift_1p_pct = 100*(step_end_1p - step_az_1p)/step_az_1p
print az_step_1p_mv az_settle_1p_pct az_drift_1p_pct
.endc
.end
