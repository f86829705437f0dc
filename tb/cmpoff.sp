cmpoff: input offset of the comparator, one mismatch sample, by a binary search over strobes
* The comparator spice/cmp.spice alone, from its own supply. Its strobe comes from a kit inverter
* (sg13g2_inv_1) fed by a source with 1 ns edges, as the phase generator's last inverter drives
* it in the IP. Each input comes, as from an output buffer (spice/buf.spice, unity gain), from an
* ideal source through 3 kohm with 60 fF on the input node: above the buffer's 4 MHz loop
* bandwidth its output resistance is about 1/gm6 (gm6 about 0.35 mS), and the node holds the
* buffer's output drains (about 50 fF) and the IP's 10 fF estimate of the route from the buffer
* (spice/rocap.spice); the comparator's own 20 fF of input wiring comes with its extraction.
* The common mode is VCMO = 0.55 V, where the calibration decides (both inputs near balance).
*
* One strobe a transient, 80 ns: STB low (precharged) to 20 ns, then rising; the decision is
* read at 80 ns from the latch nodes OA and OB (OA low: INP > INN). The SR latch starts from a
* defined OUT = 0 through .ic, so no operating point is left metastable. The search holds the
* sample's mismatch from run to run (the same circuit, transient after transient): INP - INN =
* +-20 mV must decide 1 and 0, then 10 halvings leave the offset within 39 uV, 0.5 % of the
* row's 7.5 mV (14 halvings, 2.4 uV, until 2026-12-24: 4 more transients a sample).
* The offset is the INP - INN at which the decision turns from 0 to 1.
* Figures: offset_mv. A decision that does not resolve within 60 ns of the strobe, or an offset
* outside +-20 mV, prints an Error line and ends ngspice with exit code 1.
.include ../spice/cmp.spice
.option method=gear reltol=1e-4
.param vcm = 0.55

Vsup VDD 0 {vdd}
* strobe: the source is high (STB low) to 20 ns, then falls in 1 ns; the inverter turns it over
VSTBN STBN 0 PWL(0 {vdd} 20n {vdd} 21n 0)
XSTB STB STBN VDD 0 sg13g2_inv_1
* inputs: VCM +- half the differential voltage, each half set by the search through alter
VCM CM 0 {vcm}
VHP SIP CM dc 0
VHN CM SIN dc 0
RIP SIP INP 3k
RIN SIN INN 3k
CIP INP 0 60f
CIN INN 0 60f
XDUT VDD 0 INP INN STB OUT cmp
* OUT drives a kit logic input and its wire
CL OUT 0 100f
.ic v(OUT)=0 v(XDUT.QB)={vdd}

.control
set num_threads=1
let bad = 0
let lo = -20e-3
let hi = 20e-3
let k = 0
* k = 0 and 1 check the ends of the range; k = 2..11 halve it
while k < 12
  if k = 0
    let vdm = lo
  else
    if k = 1
      let vdm = hi
    else
      let vdm = (lo + hi)/2
    end
  end
  let half = vdm/2
  alter vhp dc = half
  alter vhn dc = half
  tran 20p 80n 0 20p
  let n = length(time) - 1
  let va = v(xdut.oa)[n]
  let vb = v(xdut.ob)[n]
  let vddn = v(vdd)[n]
  if abs(va - vb) lt vddn/2
    echo Error: cmpoff: the decision did not resolve within 60 ns at INP - INN = $&vdm V
    let bad = 1
  end
  let dec = va lt vb
  if k = 0
    if dec = 1
      echo Error: cmpoff: INP - INN = -20 mV decides 1: the offset is below -20 mV
      let bad = 1
    end
  else
    if k = 1
      if dec = 0
        echo Error: cmpoff: INP - INN = +20 mV decides 0: the offset is above +20 mV
        let bad = 1
      end
    else
      if dec = 1
        let hi = vdm
      else
        let lo = vdm
      end
    end
  end
  if bad gt 0
    quit 1
  end
  destroy all
  let k = k + 1
end
let offset_mv = 1e3*(lo + hi)/2
print offset_mv
.endc
.end
