cmp: the comparator's decision time at +-1 mV, from STB rising to OUT settled
* The comparator spice/cmp.spice alone, driven as tb/cmpoff.sp drives it: its own supply, the
* strobe from a kit inverter (sg13g2_inv_1) fed by a source with 1 ns edges, each input from an
* ideal source through 3 kohm with 60 fF on the input node (an output buffer above its loop
* bandwidth, its drains and the estimated route; the comparator's own input wiring is in its
* extraction), the common mode at VCMO = 0.55 V, OUT into
* 100 fF (a kit logic input and its wire).
*
* Four strobes, 60 ns apart, STB high for 30 ns of each: INP - INN = +1, -1, +1, -1 mV ({vdm}),
* so that a right decision turns OUT over at every strobe (OUT = 1 when INP > INN). The inputs
* change in the middle of STB low. OUT starts from a defined 0 (.ic), so no latch is left
* metastable by the operating point.
* A strobe's decision time: from STB rising through VDD/2 to OUT's last crossing of VDD/2
* before STB falls (OUT settled; a glitch would count to its end), in ns.
* Figures: t_pos_ns and t_neg_ns, the longer decision time of the two strobes of each sign,
* and t_dec_ns, the longer of those two.
* A wrong decision (OUT read 1 ns before STB falls), a strobe with no crossing of OUT or a
* measure that finds no point prints an Error line and ends ngspice with exit code 1.
.include $ROOT/spice/cmp.spice
.option method=gear reltol=1e-4
.param vcm = 0.55
.param vdm = 1m

Vsup VDD 0 {vdd}
* strobe k (k = 1..4): STBN falls at 20 + 60(k-1) ns in 1 ns, rises 30 ns later; STB follows
VSTBN STBN 0 PULSE({vdd} 0 20n 1n 1n 29n 60n)
XSTB STB STBN VDD 0 sg13g2_inv_1
* inputs: VCM +- vdm/2, the sign turned over 15 ns before each strobe from the second on
VCM CM 0 {vcm}
VHP SIP CM PWL(0 {vdm/2} 65n {vdm/2} 66n {-vdm/2} 125n {-vdm/2} 126n {vdm/2}
+ 185n {vdm/2} 186n {-vdm/2})
VHN CM SIN PWL(0 {vdm/2} 65n {vdm/2} 66n {-vdm/2} 125n {-vdm/2} 126n {vdm/2}
+ 185n {vdm/2} 186n {-vdm/2})
RIP SIP INP 3k
RIN SIN INN 3k
CIP INP 0 60f
CIN INN 0 60f
XDUT VDD 0 INP INN STB OUT cmp
CL OUT 0 100f
.ic v(OUT)=0 v(XDUT.QB)={vdd}
* the supply as a node voltage, for the control section
VPVDD PVDD 0 {vdd}

.control
set num_threads=1
save v(STB) v(OUT) v(PVDD)
* 20 ps steps all through: each latch decides within many short steps
tran 20p 240n 0 20p
let vdd = v(PVDD)[0]
let h = vdd/2
let bad = 0
let tpos = 0
let tneg = 0
let k = 1
while k < 5
  let ts0 = 20e-9 + (k - 1)*60e-9
  let ts1 = ts0 + 25e-9
  let tend = ts0 + 30e-9
  let tread = tend - 1e-9
  let tstb = -1
  let tout = -1
  let vout = -100
  meas tran tstb when v(STB)=h rise=1 from=ts0 to=ts1
  meas tran vout find v(OUT) at=tread
  meas tran tout when v(OUT)=h cross=last from=ts0 to=tread
  * strobes 1 and 3: INP > INN, OUT must read 1; strobes 2 and 4: 0
  let want = k - 2*floor(k/2)
  let got = vout gt h
  if tstb lt 0 or vout lt -50
    echo Error: cmp: strobe $&k: no STB rising or no OUT read
    let bad = 1
  else
    if got ne want
      echo Error: cmp: strobe $&k decided $&got, not $&want
      let bad = 1
    else
      if tout lt tstb
        echo Error: cmp: strobe $&k: OUT did not cross VDD/2 after STB rose
        let bad = 1
      else
        let td = (tout - tstb)*1e9
        print k td got want
        if want = 1
          if td gt tpos
            let tpos = td
          end
        else
          if td gt tneg
            let tneg = td
          end
        end
      end
    end
  end
  let k = k + 1
end
if bad gt 0
  quit 1
end
let t_pos_ns = tpos
let t_neg_ns = tneg
let t_dec_ns = tpos
if tneg gt tpos
  let t_dec_ns = tneg
end
print t_pos_ns t_neg_ns t_dec_ns
.endc
.end
