Rocap startup bench: the bias block starts from 0 V, and from its zero-current state
* The supply ramps from 0 V to {vdd} in 10 us through 1 ohm, with every node at 0 V (uic).
* Each output sources into a diode-connected NMOS through an ammeter, as the pin IB of a block.
* Figures: ibias_ua, the row's figure: the smaller of the two copies' IOTA at the end;
* iota_ramp_ua and ibias_held_ua, each copy's; the other four outputs and idd_ua (the block
* with its outputs); t_start_us (IOTA through 2 uA) and t_held_us (the held copy's start after
* its release). A measure that finds nothing leaves ibias_ua unprinted, which fails the row.
.include ../spice/bias.spice
.option method=gear reltol=1e-4
Vsup SUP 0 PWL(0 0 10u {vdd})
Rsup SUP VDD 1
XDUT VDD 0 OTA BUFP BUFN PH SPARE bias
Vmota OTA LOTA 0
Vmbufp BUFP LBUFP 0
Vmbufn BUFN LBUFN 0
Vmph PH LPH 0
Vmspare SPARE LSPARE 0
XLOTA LOTA LOTA 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBUFP LBUFP LBUFP 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBUFN LBUFN LBUFN 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLPH LPH LPH 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLSPARE LSPARE LSPARE 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* A second copy is held in the zero-current state with its supply already up: bench switches
* tie both mirror gates to VDD and the NMOS gate to 0 V until 5 us, then open.
Vsup2 SUP2 0 {vdd}
Rsup2 SUP2 VDD2 1
XDUT2 VDD2 0 OTA2 BUFP2 BUFN2 PH2 SPARE2 bias
Vmota2 OTA2 LOTA2 0
XLOTA2 LOTA2 LOTA2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBUFP2 BUFP2 BUFP2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBUFN2 BUFN2 BUFN2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLPH2 PH2 PH2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLSPARE2 SPARE2 SPARE2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vhold HOLD 0 PWL(0 1 5u 1 5.001u 0)
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e12
Shold1 XDUT2.PG VDD2 HOLD 0 swhold
Shold2 XDUT2.PC VDD2 HOLD 0 swhold
Shold3 XDUT2.NG 0 HOLD 0 swhold
.control
set num_threads=1
save @Rsup[i] i(Vmota) i(Vmbufp) i(Vmbufn) i(Vmph) i(Vmspare) i(Vmota2)
tran 10n 60u 0 100n uic
let iota = i(Vmota)*1e6
let ibufp = i(Vmbufp)*1e6
let ibufn = i(Vmbufn)*1e6
let iph = i(Vmph)*1e6
let ispare = i(Vmspare)*1e6
let iota2 = i(Vmota2)*1e6
let idd = @Rsup[i]*1e6
let tus = time*1e6
meas tran iota_ramp_ua avg iota from=55u to=60u
meas tran ibufp_ua avg ibufp from=55u to=60u
meas tran ibufn_ua avg ibufn from=55u to=60u
meas tran iph_ua avg iph from=55u to=60u
meas tran ispare_ua avg ispare from=55u to=60u
meas tran idd_ua avg idd from=55u to=60u
meas tran ibias_held_ua avg iota2 from=55u to=60u
meas tran t_start_us find tus when iota=2 rise=1
meas tran t_held_at find tus when iota2=2 cross=last
let t_held_us = t_held_at - 5
print t_held_us
* A measure that finds no point leaves no vector: the check below then fails the bench.
let ibias_ua = iota_ramp_ua
if ibias_held_ua lt iota_ramp_ua
  let ibias_ua = ibias_held_ua
end
print ibias_ua
.endc
.end
