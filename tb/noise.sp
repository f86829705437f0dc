Rocap noise bench: output noise in 0.1-200 Hz at Cf = 4 pF, an estimate from .noise
* ngspice has no periodic noise analysis, and its devices are silent in transient, so this
* figure is an ESTIMATE from .noise on the frozen circuits of tb/frozen.spice, with the
* sampling written out here. The charge amplifier there is the drawn core (spice/core.spice),
* which signoff simulates as extracted from its layout (with --schematic, its schematic); the
* CDS nodes A inside it are read through tb/frozen.spice's noiseless probes AP, AN.
*   s0 = noise power at the OTA outputs (OUTP minus OUTN) in the reset state (PH1, PH1E and
*        PHAZ closed), over fclk/2..1 GHz: what the Cf reset leaves on Cf when it opens, its
*        kT/C with the OTA's wideband noise in unity feedback.
*   s1 = noise power of the reset sample that CAZ stores when PHAZ falls, V(A) - V(OUT) of each
*        side (A+ - OUTP minus A- - OUTN), in the auto-zero state (PH1 and PH1E open, PHAZ
*        closed, PH2 not yet), over fclk/2..1 GHz: the A switches' kT/C and the OTA's wideband
*        noise through the phase-2 network (Cf in feedback, E1 and E2 at their phase-1 levels).
*        The reset's own kT/C is not in it: PHAZ falls about 4 us after the Cf reset opens
*        (spice/phases.spice), once the charge amplifier has settled, so that charge sits on Cf
*        in both samples and CDS takes it out, all but the part still settling when PHAZ falls.
*        That part is at most azr = 0.1 % of the step (the rows az_settle and az_settle_1p of
*        signoff/core.toml hold it there at every corner), and is counted as azr^2 * s0.
*        Until the auto-zero moved to the end of phase 1, this estimate took the noise on A
*        alone and counted the reset's kT/C as cancelled while PHAZ fell 20 ns after the reset
*        opened (design review F8).
*   s2 = noise power on the held nodes H (H+ minus H-) in phase 2 with the sample-and-hold
*        closed, over fclk/2..1 GHz: the signal sample.
*   CDS takes the difference of the two samples, whose wideband parts are uncorrelated, so the
*   held value carries s1 + s2 + azr^2 * s0 once a period. Sampled at fclk this power folds
*   evenly into 0..fclk/2: in 0.1-200 Hz it is that power times (200 - 0.1) / (fclk/2). Noise
*   below fclk/2 (the OTA's 1/f noise) is cancelled by CDS to first order and is left out; the
*   1 GH inductors that set the DC point are noiseless.
*   sb = the output buffers' and filters' own noise at OUTP - OUTN in 0.1-200 Hz, continuous
*        (circuit C of the loop bench, held inputs at VCMO).
*   vn_uv = sqrt((s1 + s2 + azr^2 * s0) * 2 * 199.9 / fclk + sb) in uV rms; s0_uv, s1_uv,
*   s2_uv and sb_uv are printed beside it.
* Operating point: the deck prints the summing nodes, CMC and the nodes A in both states, and
* prints no figure unless the summing nodes sit at VCMI +- 20 mV and the nodes A at VCMO +- 5 mV
* in both (a bench-only element on a misnamed inner node would leave CMC or A floating).
.include frozen.spice
.include refs.spice
* the supply is up from the start here: this bench needs an operating point
.param vdd0 = {vdd}
* no loop is broken here: the core's ports INP, INN are the network's summing nodes
XA vdd 0 vcmi vcmo vexh vexl inp inn inp inn outpa outna apa ana ph1 ph1b ph1e ph1eb phaz
+ phazb ph2 ph2b ph2s ph2sb frozen
XC vdd 0 vcmo boc boc outpc outnc outbuf
VHI hi 0 {vdd}
* first the reset state (PH1, PH1E and PHAZ closed), then the auto-zero state: PH1 and PH1E
* open, PHAZ closed, PH2 not yet. Both sets of the CMFB's refresh switches are open then, so
* their capacitors' plates have no DC path: rshunt (1 pS on every node, open at fclk/2 and
* above) gives them one.
.option rshunt=1e12
VPH1 ph1 0 {vdd}
VPH1B ph1b 0 0
VPH1E ph1e 0 {vdd}
VPH1EB ph1eb 0 0
VPHAZ phaz 0 {vdd}
VPHAZB phazb 0 0
VPH2 ph2 0 0
VPH2B ph2b 0 {vdd}
VPH2S ph2s 0 0
VPH2SB ph2sb 0 {vdd}
VFS fs 0 {fclk}
* the reset sample V(A) - V(OUT) of both sides, as a node (noiseless, bench-only)
BAZD azd 0 V = (v(apa) - v(outpa)) - (v(ana) - v(outna))
* the part of the reset's step still to settle when PHAZ falls: the bound that the rows
* az_settle and az_settle_1p hold at 100 kHz (0.1 %), the clock of the noise row. At the 250 kHz
* stretch clock the core bench reads 4.4 % at Cf = 4 pF and 22 % at 1 pF (typ, signoff sim of
* tb/core.sp, 2026-12-25, extracted core): azr would be that, and this deck does not hold it.
.param azr = 1e-3
VAZR azrn 0 {azr}
* noise analyses need an input source with an AC value; this one drives nothing but its load
VNIN nin 0 dc 0 ac 1
RNIN nin 0 1k
* The bias blocks' zero-current state is also a DC solution: these initial guesses (not
* constraints) start the operating point in the running state, as the start-up circuit does.
.nodeset v(xa.xb.ng)=0.3 v(xa.xb.pg)={vdd-0.55} v(xc.xb.ng)=0.3 v(xc.xb.pg)={vdd-0.55}
.control
* Values are carried between plots as control variables (set), since each analysis makes a
* new current plot.
* reset state: what the Cf reset leaves at the OTA outputs, over fclk/2 .. 1 GHz
op
print v(inp) v(inn) v(outpa) v(outna) v(xa.xcore.cmc) v(xa.ib) v(apa) v(ana) v(vcmo)
let fh = v(fs)/2
let vv = v(hi)
let azrv = v(azrn)
set fh = "$&fh"
set vv = "$&vv"
set azr = "$&azrv"
noise v(outpa, outna) vnin dec 20 $fh 1g
let s0 = onoise_total^2
set s0 = "$&s0"
alter @VPH1[dc] = 0
alter @VPH1B[dc] = $vv
alter @VPH1E[dc] = 0
alter @VPH1EB[dc] = $vv
* auto-zero state
op
print v(inp) v(inn) v(outpa) v(outna) v(xa.xcore.cmc) v(xa.ib) v(apa) v(ana) v(vcmo)
set okaz = 0
if abs(v(inp) - 0.65) < 0.02 & abs(v(inn) - 0.65) < 0.02 & abs(v(apa) - v(vcmo)) < 0.005 & abs(v(ana) - v(vcmo)) < 0.005
  set okaz = 1
end
* the reset sample that CAZ stores, V(A) - V(OUT), over fclk/2 .. 1 GHz
noise v(azd) vnin dec 20 $fh 1g
let s1 = onoise_total^2
set s1 = "$&s1"
alter @VPHAZ[dc] = 0
alter @VPHAZB[dc] = $vv
alter @VPH2[dc] = $vv
alter @VPH2B[dc] = 0
alter @VPH2S[dc] = $vv
alter @VPH2SB[dc] = 0
* phase 2: the signal sample on H
op
print v(inp) v(inn) v(outpa) v(outna) v(xa.xcore.cmc) v(xa.ib) v(apa) v(ana) v(vcmo)
set ok2 = 0
if abs(v(inp) - 0.65) < 0.02 & abs(v(inn) - 0.65) < 0.02 & abs(v(apa) - v(vcmo)) < 0.005 & abs(v(ana) - v(vcmo)) < 0.005
  set ok2 = 1
end
noise v(xa.hp, xa.hn) vnin dec 20 $fh 1g
let s2 = onoise_total^2
set s2 = "$&s2"
* the buffers and filters, continuous, in band
noise v(outpc, outnc) vnin dec 20 0.1 200
let sb = onoise_total^2
let s0_uv = 1e6*sqrt($s0)
let s1_uv = 1e6*sqrt($s1)
let s2_uv = 1e6*sqrt($s2)
let sb_uv = 1e6*sqrt(sb)
let vn_uv = 1e6*sqrt(($s1 + $s2 + $azr*$azr*$s0)*2*199.9/(2*$fh) + sb)
if $okaz = 0
  set ok2 = 0
end
if $ok2 = 1
  print s0_uv s1_uv s2_uv sb_uv vn_uv
else
  echo "summing nodes outside VCMI +- 20 mV or nodes A outside VCMO +- 5 mV: no noise figures printed"
end
* the three output noise spectra (V/sqrt(Hz)) of the samples and the output for the datasheet:
* each noise analysis leaves its spectrum in the first of its two plots (noise1 is the reset
* state's; noise3, noise5, noise7 the reset sample's, the signal sample's and the output's)
set wr_singlescale
set wr_vecnames
setplot noise3
wrdata noise_a.dat onoise_spectrum
setplot noise5
wrdata noise_h.dat onoise_spectrum
setplot noise7
wrdata noise_out.dat onoise_spectrum
.endc
.end
