cmp_tb: comparator decisions and resolution time at 0.5 mV and 2 mV, two common modes
* STB at {fclk} (10 us period at 100 kHz), 3 ns edges, high for half a period. Each input comes
* from a source through 1 kohm with 0.5 pF to ground (the held node of an output buffer).
* Eight strobes: at common mode 0.45 V then 0.65 V, INP - INN = +0.5, -0.5, +2, -2 mV, so
* that a correct comparator toggles OUT at every strobe (OUT = 1 when INP > INN).
* The inputs change in the middle of STB low. OUT starts from a defined 0 (initial condition).
* OUT drives 100 fF (a kit logic input and its wire).
* Figures: t_resolve_ns (worst time from STB rising through VDD/2 to OUT through VDD/2),
* errors (wrong decisions, OUT sampled 4 us after each STB rise), idd_ua (mean supply current).
.include $ROOT/spice/cmp.spice
.option method=gear reltol=1e-4
.param tp={1/fclk}
.param cm1=0.45 cm2=0.65
Vsup SUP 0 {vdd}
Rsup SUP VDD 1
Vhalf HALF 0 {vdd/2}
Vstb STB 0 PULSE(0 {vdd} {0.5*tp} 3n 3n {0.5*tp-3n} {tp})
* inputs: values switch at k*tp (STB rises at (k+0.5)*tp)
Vip SIP 0 PWL(0 {cm1+0.25m}
+ {1*tp} {cm1+0.25m} {1*tp+3n} {cm1-0.25m}
+ {2*tp} {cm1-0.25m} {2*tp+3n} {cm1+1m}
+ {3*tp} {cm1+1m} {3*tp+3n} {cm1-1m}
+ {4*tp} {cm1-1m} {4*tp+3n} {cm2+0.25m}
+ {5*tp} {cm2+0.25m} {5*tp+3n} {cm2-0.25m}
+ {6*tp} {cm2-0.25m} {6*tp+3n} {cm2+1m}
+ {7*tp} {cm2+1m} {7*tp+3n} {cm2-1m})
Vin SIN 0 PWL(0 {cm1-0.25m}
+ {1*tp} {cm1-0.25m} {1*tp+3n} {cm1+0.25m}
+ {2*tp} {cm1+0.25m} {2*tp+3n} {cm1-1m}
+ {3*tp} {cm1-1m} {3*tp+3n} {cm1+1m}
+ {4*tp} {cm1+1m} {4*tp+3n} {cm2-0.25m}
+ {5*tp} {cm2-0.25m} {5*tp+3n} {cm2+0.25m}
+ {6*tp} {cm2+0.25m} {6*tp+3n} {cm2-1m}
+ {7*tp} {cm2-1m} {7*tp+3n} {cm2+1m})
Rip SIP INP 1k
Rin SIN INN 1k
Cip INP 0 0.5p
Cin INN 0 0.5p
XDUT VDD 0 INP INN STB OUT cmp
CL OUT 0 100f
.ic v(OUT)=0 v(XDUT.QB)={vdd}
.control
set num_threads=1
save v(STB) v(OUT) v(HALF) i(Vsup)
tran 5n 80u uic
let h = v(HALF)[0]
let tp = 10u
let worst = 0
let errors = 0
let k = 0
while k < 8
  let ts = (k + 0.5)*tp
  let tsp = ts + 4u
  meas tran tstb when v(STB)=$&h rise=$&k+1
  meas tran tout when v(OUT)=$&h cross=$&k+1
  meas tran vs find v(OUT) at=$&tsp
  let tr = (tout - tstb)*1e9
  let want = 1 - (k - 2*floor(k/2))
  let got = vs gt h
  if got ne want
    let errors = errors + 1
  end
  if tr gt worst
    let worst = tr
  end
  print k tr got want
  let k = k + 1
end
let t_resolve_ns = worst
meas tran isup avg i(Vsup) from=5u to=80u
let idd_ua = -isup*1e6
print t_resolve_ns errors idd_ua
.endc
.end
