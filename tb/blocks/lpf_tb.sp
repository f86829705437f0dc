lpf_tb: -3 dB corner of each side of the output low-pass
* Each input is driven through 1 kohm (an output buffer's output is far lower at these
* frequencies; 1 kohm moves the corner by 0.1 %); each output carries the 2 pF external load.
* Figures: f3db_khz_p, f3db_khz_n (each side), f3db_khz (the lower of the two), gain_dc_db.
.include $ROOT/spice/lpf.spice
Vinp SP 0 dc 0.55 ac 1
Vinn SN 0 dc 0.55 ac 1
Rsp SP IP 1k
Rsn SN IN 1k
XDUT 0 IP IN OP ON lpf
CLP OP 0 2p
CLN ON 0 2p
.control
set num_threads=1
ac dec 100 100 10meg
let gp = db(v(OP))
let gn = db(v(ON))
meas ac gain_dc_db find gp at=100
let g3p = gain_dc_db - 3.0103
meas ac fp when gp=g3p fall=1
meas ac fn when gn=g3p fall=1
let f3db_khz_p = fp/1e3
let f3db_khz_n = fn/1e3
let f3db_khz = f3db_khz_p
if f3db_khz_n lt f3db_khz_p
  let f3db_khz = f3db_khz_n
end
print f3db_khz_p f3db_khz_n f3db_khz
.endc
.end
