Rocap offset bench: output offset after CDS, before trim, at Cf = 4 pF
* The whole IP as transistors with C1 = C2 and the trim code at zero, Cf = 4 pF. The logic is
* not in this bench: tb/pins.spice ties T5..T0 and CALF low through 10 kohm, the levels that
* the logic drives while RST_N is held low. One mismatch sample per run (the row's samples draw them).
* The supply ramps from 0 V (tb/refs.spice). Figure (scripts/post.tcl offset): vout_mv, the mean
* of V(OUTP) - V(OUTN) over the 6 whole periods after 10 periods of power-up and settling.
.include env.spice
.include pins.spice
.param mis = 0
.option method=gear reltol=1e-4
VDCS dc_pf 0 0
.tran 100n {16*tp} uic
.meas tran tstop param='16*tp'
.meas tran skip_periods param='10'
.control
set wr_singlescale
set wr_vecnames
* only what the figures need is kept (all nodes took 4.5 GB on the linearity bench)
save v(outp) v(outn) v(dc_pf)
run
let vd = v(outp) - v(outn)
let dcs = v(dc_pf) * 1e-12
wrdata offset.dat vd dcs
.endc
.end
