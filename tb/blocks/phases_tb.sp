phases_tb: clock phases from CLK ({fclk}): order, gaps, strobe-to-PH1 delay and PH2S delay
* CLK comes from a kit inverter fed by a pulse with 1 ns edges; 5 uA reaches IB from a bench
* current source through 1 kohm (the bias block's output); the supply comes through 1 ohm.
* Loads: 1 pF on PH1 and PH2, 0.3 pF on every other output.
* Timing is read in the third period, at VDD/2 crossings, in ns (PH2S delay also in us):
*   CLK rising:  h2_stb     PH2E and PH2S fall (the later of the two) -> STB rises
*                stb_ph2    STB rises -> PH2 falls
*                gap_21     PH2 falls -> PH1 rises (non-overlap)
*                stb_ph1    STB rises -> PH1 rises (comparator settling before the logic clocks)
*                ph1e_ph1   PH1 rises -> PH1E rises (together: within a fraction of a ns)
*   early in phase 1 (the second ramp):
*                ph1_us     PH1's high time, us (the Cf reset; PH1E falls one unit before it)
*                ph1e_ph1f  PH1E falls -> PH1 falls
*   CLK falling: clk_phaz   CLK falls -> PHAZ falls (the end of phase 1)
*                ph1_phaz   PH1 falls -> PHAZ falls, in ns (az_us in us): the charge amplifier's
*                           settling from the reset before the auto-zero samples (design review F8)
*                phaz_ph2   PHAZ falls -> PH2 rises (non-overlap)
*                gap_12     PH1 falls -> PH2 rises
*                ph2_ph2e   PH2 rises -> PH2E rises (together)
*                ph2s_ns    PH2 rises -> PH2S rises (current-starved delay)
* and the edges (10-90 %) of PH1 and PH2 into 1 pF, the largest skew of a complement pair, and
* the mean supply current (with the 5 uA of IB, which the bench draws from VDD).
* A measure that finds no point, a gap under 10 ns, STB -> PH1 under 25 ns, PH2S or PH1's high
* time outside 0.7-1.5 us prints an Error line and ends ngspice with exit code 1.
.include $ROOT/spice/phases.spice

Vsup SUP 0 {vdd}
Rsup SUP VDD 1

* CLK: the kit inverter turns the pulse over, so CLK rises when CKN falls, at (n + 1/2)/fclk.
Vck CKN 0 PULSE({vdd} 0 {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
XICK CLK CKN VDD 0 sg13g2_inv_1

* IB: 5 uA sourced from VDD, as the bias block's PMOS output does, through 1 kohm.
IIB VDD IBS 5u
RIB IBS IB 1k

XDUT VDD 0 CLK IB PH1 PH1B PH1E PH1EB PHAZ PHAZB PH2 PH2B PH2S PH2SB PH2E PH2EB STB phases

CPH1 PH1 0 1p
CPH2 PH2 0 1p
CPH1B PH1B 0 0.3p
CPH2B PH2B 0 0.3p
CPH1E PH1E 0 0.3p
CPH1EB PH1EB 0 0.3p
CPHAZ PHAZ 0 0.3p
CPHAZB PHAZB 0 0.3p
CPH2E PH2E 0 0.3p
CPH2EB PH2EB 0 0.3p
CPH2S PH2S 0 0.3p
CPH2SB PH2SB 0 0.3p
CSTB STB 0 0.3p

* the deck's parameters as node voltages, for the control section
VPVDD PVDD 0 {vdd}
VPFCLK PFCLK 0 {fclk}

.option method=gear reltol=1e-4 rshunt=1e12
* rshunt (1 pS on every node): without it gear stopped with "Timestep too small" at the slow
* corner as PH2 rose, after rppd warnings of V(i1,c) > vmax; with ideal resistors it ran.
.tran 0.2n {3.5/fclk} 0 5n

.control
set num_threads=1
save v(CLK) v(PH1) v(PH1B) v(PH1E) v(PH1EB) v(PHAZ) v(PH2) v(PH2B) v(PH2S) v(PH2SB) v(PH2E) v(PH2EB)
+ v(STB) v(PVDD) v(PFCLK) i(Vsup)
run
let vdd = v(PVDD)[0]
let fclk = v(PFCLK)[0]
let half = vdd/2
let lo = 0.1*vdd
let hi = 0.9*vdd
let bad = 0
* the third period: CLK rises at 2.5/fclk and falls at 3/fclk
let tr = 2.5/fclk - 0.2/fclk
let tf = 3/fclk - 0.2/fclk
* sentinels: a measure that finds no point leaves its value at -1
let names = 0
foreach m t_clkr t_clkf t_ph2e_f t_ph2s_f t_stb_r t_ph2_f t_ph1_r t_ph1e_r t_stb_f t_ph1e_f t_ph1_f t_phaz_f t_ph2_r t_ph2e_r t_ph2s_r t_ph1b_r t_ph1b_f t_ph2b_r t_ph2b_f t_ph1eb_r t_ph1eb_f t_ph2eb_r t_ph2eb_f t_ph2sb_r t_ph2sb_f ph1_rise ph1_fall ph2_rise ph2_fall idd_ua
  let $m = -1
end
meas tran t_clkr when v(CLK)=half rise=1 from=tr
meas tran t_clkf when v(CLK)=half fall=1 from=tf
meas tran t_ph2e_f when v(PH2E)=half fall=1 from=tr
meas tran t_ph2s_f when v(PH2S)=half fall=1 from=tr
meas tran t_stb_r when v(STB)=half rise=1 from=tr
meas tran t_ph2_f when v(PH2)=half fall=1 from=tr
meas tran t_ph1_r when v(PH1)=half rise=1 from=tr
meas tran t_ph1e_r when v(PH1E)=half rise=1 from=tr
meas tran t_stb_f when v(STB)=half fall=1 from=tf
meas tran t_ph1e_f when v(PH1E)=half fall=1 from=tr
meas tran t_ph1_f when v(PH1)=half fall=1 from=tr
meas tran t_phaz_f when v(PHAZ)=half fall=1 from=tf
meas tran t_ph2_r when v(PH2)=half rise=1 from=tf
meas tran t_ph2e_r when v(PH2E)=half rise=1 from=tf
meas tran t_ph2s_r when v(PH2S)=half rise=1 from=tf
meas tran t_ph1b_f when v(PH1B)=half fall=1 from=tr
meas tran t_ph1b_r when v(PH1B)=half rise=1 from=tr
meas tran t_ph2b_r when v(PH2B)=half rise=1 from=tr
meas tran t_ph2b_f when v(PH2B)=half fall=1 from=tf
meas tran t_ph1eb_f when v(PH1EB)=half fall=1 from=tr
meas tran t_ph1eb_r when v(PH1EB)=half rise=1 from=tr
meas tran t_ph2eb_r when v(PH2EB)=half rise=1 from=tr
meas tran t_ph2eb_f when v(PH2EB)=half fall=1 from=tf
meas tran t_ph2sb_r when v(PH2SB)=half rise=1 from=tr
meas tran t_ph2sb_f when v(PH2SB)=half fall=1 from=tf
meas tran ph1_rise trig v(PH1) val=lo rise=1 td=tr targ v(PH1) val=hi rise=1 td=tr
meas tran ph1_fall trig v(PH1) val=hi fall=1 td=tr targ v(PH1) val=lo fall=1 td=tr
meas tran ph2_rise trig v(PH2) val=lo rise=1 td=tf targ v(PH2) val=hi rise=1 td=tf
meas tran ph2_fall trig v(PH2) val=hi fall=1 td=tr targ v(PH2) val=lo fall=1 td=tr
let isup = -i(Vsup)*1e6
let t2 = 2/fclk
let t3 = 3/fclk
meas tran idd_ua avg isup from=t2 to=t3
foreach m t_clkr t_clkf t_ph2e_f t_ph2s_f t_stb_r t_ph2_f t_ph1_r t_ph1e_r t_stb_f t_ph1e_f t_ph1_f t_phaz_f t_ph2_r t_ph2e_r t_ph2s_r t_ph1b_r t_ph1b_f t_ph2b_r t_ph2b_f t_ph1eb_r t_ph1eb_f t_ph2eb_r t_ph2eb_f t_ph2sb_r t_ph2sb_f ph1_rise ph1_fall ph2_rise ph2_fall idd_ua
  if $m lt 0
    echo Error: phases_tb: measure $m found no point
    let bad = 1
  end
end
let t_h2 = (t_ph2e_f + t_ph2s_f + abs(t_ph2e_f - t_ph2s_f))/2
let h2_stb = (t_stb_r - t_h2)*1e9
let stb_ph2 = (t_ph2_f - t_stb_r)*1e9
let gap_21 = (t_ph1_r - t_ph2_f)*1e9
let stb_ph1 = (t_ph1_r - t_stb_r)*1e9
let ph1e_ph1 = (t_ph1e_r - t_ph1_r)*1e9
let ph1_us = (t_ph1_f - t_ph1_r)*1e6
let ph1e_ph1f = (t_ph1_f - t_ph1e_f)*1e9
let clk_phaz = (t_phaz_f - t_clkf)*1e9
let gap_12 = (t_ph2_r - t_ph1_f)*1e9
let ph1_phaz = (t_phaz_f - t_ph1_f)*1e9
let az_us = ph1_phaz/1000
let phaz_ph2 = (t_ph2_r - t_phaz_f)*1e9
let ph2_ph2e = (t_ph2e_r - t_ph2_r)*1e9
let ph2s_ns = (t_ph2s_r - t_ph2_r)*1e9
let ph2s_us = ph2s_ns/1000
let clk_ph2e = (t_ph2e_f - t_clkr)*1e9
let ph1_rise_ns = ph1_rise*1e9
let ph1_fall_ns = ph1_fall*1e9
let ph2_rise_ns = ph2_rise*1e9
let ph2_fall_ns = ph2_fall*1e9
* complement skew: each pair at both edges
let sk = vector(10)
let sk[0] = abs(t_ph1b_f - t_ph1_r)
let sk[1] = abs(t_ph1b_r - t_ph1_f)
let sk[2] = abs(t_ph2b_r - t_ph2_f)
let sk[3] = abs(t_ph2b_f - t_ph2_r)
let sk[4] = abs(t_ph1eb_f - t_ph1e_r)
let sk[5] = abs(t_ph1eb_r - t_ph1e_f)
let sk[6] = abs(t_ph2eb_r - t_ph2e_f)
let sk[7] = abs(t_ph2eb_f - t_ph2e_r)
let sk[8] = abs(t_ph2sb_r - t_ph2s_f)
let sk[9] = abs(t_ph2sb_f - t_ph2s_r)
let skew_ns = vecmax(sk)*1e9
print clk_ph2e h2_stb stb_ph2 gap_21 stb_ph1 ph1e_ph1
print ph1_us ph1e_ph1f clk_phaz ph1_phaz az_us phaz_ph2 gap_12 ph2_ph2e ph2s_ns ph2s_us
print ph1_rise_ns ph1_fall_ns ph2_rise_ns ph2_fall_ns skew_ns idd_ua
let gaps = vector(6)
let gaps[0] = h2_stb
let gaps[1] = stb_ph2
let gaps[2] = gap_21
let gaps[3] = ph1e_ph1f
let gaps[4] = ph1_phaz
let gaps[5] = phaz_ph2
let gmin = vecmin(gaps)
if gmin lt 10
  echo Error: phases_tb: a gap under 10 ns
  let bad = 1
end
if stb_ph1 lt 25
  echo Error: phases_tb: STB to PH1 under 25 ns
  let bad = 1
end
if ph2s_us lt 0.7 or ph2s_us gt 1.5
  echo Error: phases_tb: PH2S delay outside 0.7-1.5 us
  let bad = 1
end
if ph1_us lt 0.7 or ph1_us gt 1.5
  echo Error: phases_tb: PH1's high time outside 0.7-1.5 us
  let bad = 1
end
print bad
if bad gt 0
  quit 1
end
.endc
.end
