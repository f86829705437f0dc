buf_tb: output op-amp at unity gain with its load (one side of the lpf, 2 pF, comparator input)
* Two copies, each from its own supply through 1 ohm, each biased by 5 uA into IB (as from bias):
*  XA: loop broken for ac at INN: 1 GH from OUT to INN closes it at DC, 1 F injects the ac
*      test signal at INN; loop gain T = -V(OUTA)/V(INNA).  Figures: a0_db, ugb_mhz, pm_deg.
*  XB: INN tied to OUT. The input comes from a source through 1 kohm with 0.5 pF on INP (the
*      held capacitor). DC sweep of the input over 0.3..0.8 V: err_mv_040, err_mv_055,
*      err_mv_070 (V(OUT) - V(INP) at 0.40, 0.55, 0.70 V), inl_mv (bow); then 0.2 V steps with 3 ns edges:
*      t_settle_ns (worst time from the input edge to the output within 1 mV of its final
*      value) and idd_ua (VDD current, mean over the transient; the 5 uA into IB comes from
*      bias and is not in it).
.include $ROOT/spice/buf.spice
.include $ROOT/spice/lpf.spice
.option method=gear reltol=1e-4
.param vin=0.55

* --- XA: loop gain ---
VsupA SUPA 0 {vdd}
RsupA SUPA VDDA 1
IbA VDDA IBA 5u
VinA SINA 0 {vin}
RinA SINA INPA 1k
CinA INPA 0 0.5p
XA VDDA 0 INPA INNA OUTA IBA buf
Lbrk OUTA INNA 1G
Cbrk INNA TSTA 1
Vtst TSTA 0 dc 0 ac 1
XFA 0 OUTA LPFNA OPA ONA lpf
VlpfA LPFNA 0 {vin}
CLPA OPA 0 2p
CLNA ONA 0 2p
CcmpA OUTA 0 50f

* --- XB: closed loop, dc sweep and steps ---
VsupB SUPB 0 {vdd}
RsupB SUPB VDDB 1
IbB VDDB IBB 5u
VinB SINB 0 dc {vin} PWL(0 {vin-0.1} 2u {vin-0.1} 2.003u {vin+0.1} 6u {vin+0.1} 6.003u {vin-0.1} 10u {vin-0.1})
RinB SINB INPB 1k
CinB INPB 0 0.5p
XB VDDB 0 INPB OUTB OUTB IBB buf
XFB 0 OUTB LPFNB OPB ONB lpf
VlpfB LPFNB 0 {vin}
CLPB OPB 0 2p
CLNB ONB 0 2p
CcmpB OUTB 0 50f

.control
set num_threads=1
* loop gain
ac dec 50 0.01 1g
let t = -v(OUTA)/v(INNA)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0 find tdb at=0.01
meas ac fu when tdb=0
meas ac ph_u find tph at=fu
let a0_db = a0
let ugb_mhz = fu/1e6
let pm_deg = 180 + ph_u
print a0_db ugb_mhz pm_deg
* tracking over the input range
dc VinB 0.3 0.8 0.005
let e = (v(OUTB) - v(INPB))*1e3
meas dc err_mv_040 find e at=0.40
meas dc err_mv_055 find e at=0.55
meas dc err_mv_070 find e at=0.70
meas dc err_mv_035 find e at=0.35
meas dc err_mv_075 find e at=0.75
* bow of the error over VCMO +- 0.15 V: its midpoint value against the line through its ends
let inl_mv = err_mv_055 - (err_mv_040 + err_mv_070)/2
print inl_mv
* settling of 0.2 V steps
tran 1n 10u
let idd = -i(VsupB)*1e6
meas tran idd_ua avg idd from=0.5u to=10u
meas tran vhi find v(OUTB) at=5.9u
meas tran vlo find v(OUTB) at=9.9u
let eu = abs(v(OUTB) - vhi)
let ed = abs(v(OUTB) - vlo)
meas tran tsu when eu=1m fall=last from=2u to=5.9u
meas tran tsd when ed=1m fall=last from=6u to=9.9u
let t_settle_up_ns = (tsu - 2u)*1e9
let t_settle_dn_ns = (tsd - 6u)*1e9
let t_settle_ns = t_settle_up_ns
if t_settle_dn_ns gt t_settle_up_ns
  let t_settle_ns = t_settle_dn_ns
end
print t_settle_up_ns t_settle_dn_ns t_settle_ns
.endc
.end
