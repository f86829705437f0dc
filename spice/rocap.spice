* rocap: the analog top of the readout. It has no devices of its own (estimated loads of the
* routes between blocks aside); each block is one subcircuit file in spice/.
*
* Ports: VDD VSS CLK VCMI VCMO VEXH VEXL MASS E1 E2 OUTP OUTN CF1 CF0 T5 T4 T3 T2 T1 T0 CALF
*        CMPO PH1
*   CLK 100 kHz (high = phase 1), VCMI = 0.65 V, VCMO = 0.55 V, VEXH = 0.9 V, VEXL = 0.3 V from
*   outside. MASS is the sensor's proof mass (the OTA's INN), E1/E2 its electrodes. OUTP/OUTN
*   the filtered differential output, Vout = 2*dC*Vp/Cf, positive for C1 > C2. CF1/CF0 select
*   Cf (00: 1 pF, 01: 2 pF, 1x: 4 pF); CALF forces 1 pF. T5..T0 the trim code (T5 the sign).
*   CMPO the comparator's decision (1: OUTP > OUTN), PH1 the Cf reset (the first 1 us or so of
*   phase 1), whose rising edge clocks the calibration logic.
.include ota.spice
.include cmfb.spice
.include cds.spice
.include core.spice
.include feedback.spice
.include trim.spice
.include drive.spice
.include phases.spice
.include bias.spice
.include buf.spice
.include lpf.spice
.include cmp.spice
.subckt rocap VDD VSS CLK VCMI VCMO VEXH VEXL MASS E1 E2 OUTP OUTN CF1 CF0 T5 T4 T3 T2 T1 T0
+ CALF CMPO PH1
xbias VDD VSS ibota ibbufp ibbufn ibph ispare bias
xph VDD VSS CLK ibph PH1 ph1b ph1e ph1eb phaz phazb ph2 ph2b ph2s ph2sb ph2e ph2eb stb phases
xdrv VDD VSS E1 E2 ph2 ph2b VEXH VEXL drive
xtrim VDD VSS MASS T5 T4 T3 T2 T1 T0 ph2 ph2b VEXH VEXL trim
xfb VDD VSS inp MASS aop aon CF1 CF0 CALF PH1 ph1b feedback
xcore VDD VSS inp MASS aop aon ibota VCMI VCMO hp hn ph1e ph1eb phaz phazb ph2 ph2b ph2s ph2sb
+ core
xbufp VDD VSS hp bop bop ibbufp buf
xbufn VDD VSS hn bon bon ibbufn buf
xlpf VSS bop bon OUTP OUTN lpf
xcmp VDD VSS bop bon stb CMPO cmp
* ispare, the bias block's spare output for a second sensing axis, is left open: its PMOS
* mirror output rises to VDD and carries no current.
* Estimated loads of the routes between the blocks, which no top level draws yet; each drawn
* block brings its own wiring in its extraction. MASS: the route from the core, the feedback
* block and the trim array to the sensor's pad, about 300 um of shielded Metal3/Metal4 at about
* 0.1 fF/um. (50 fF stood for all of MASS's wiring while feedback and trim were schematics;
* drawn, they have 172 fF and 98 fF of their own on it, extracted.)
CWMASS MASS VSS 30f
CWHP hp VSS 10f
CWHN hn VSS 10f
* BOP, BON: the routes from the buffers to the filter and the comparator. (30 fF stood for all of
* their wiring while the comparator was a schematic; drawn, it has 20 fF of its own on each
* input, extracted.)
CWBOP bop VSS 10f
CWBON bon VSS 10f
.ends rocap
