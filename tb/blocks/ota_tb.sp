ota_tb: open-loop gain and bandwidth of the OTA, and the CMC level its currents need
* Run: tclsh scripts/ngrun.tcl CORNER tb/blocks/ota_tb.sp. 5 uA into IB, inputs at 0.65 V with a
* differential ac of 1, 2 pF on each output. A bench-side ideal common-mode loop (B source, gain
* 10 from the output common mode to CMC) only holds the outputs at 0.65 V for the ac point.
* Prints a0_db, ugb_hz, pm_ol_deg (phase at UGB + 180), and cmc_minus_vbn_mv: the CMC that the
* OTA needs beyond VBN, which the proportional SC CMFB leaves at the summing nodes.
.include $ROOT/spice/ota.spice
vdd vdd 0 {vdd}
ib vdd ib 5u
vcm cm 0 0.65
vin inp_ac 0 0 ac 0.5
ein inp cm inp_ac 0 1
ein2 inn cm inp_ac 0 -1
x1 vdd 0 inp inn outp outn cmc ib ota
bcmc cmc 0 v='v(ib) + 10*(v(outp)+v(outn)-1.3)'
cl1 outp 0 2p
cl2 outn 0 2p
.control
op
let cmc_minus_vbn_mv = 1e3*(v(cmc) - v(ib))
let idd_ua = -1e6*i(vdd)
print cmc_minus_vbn_mv idd_ua v(x1.f1) v(x1.s1) v(x1.tail) v(x1.vcp) v(x1.vbp) v(x1.vcn)
ac dec 20 10 1g
let ad = v(outp) - v(outn)
let adb = vdb(ad)
let aph = 180/pi*cph(ad)
meas ac a0_db find adb at=10
meas ac ugb_hz when adb=0
meas ac ph_ugb find aph at=ugb_hz
let pm_ol_deg = 180 + ph_ugb
print pm_ol_deg
.endc
.end
