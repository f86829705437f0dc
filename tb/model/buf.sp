Rocap model parameters: the output buffers' gain and offset
* Both output buffers (spice/buf.spice) at unity gain, as in the IP, each fed from its own
* output of the bias block (spice/bias.spice), inputs swept together over VCMO +- 0.1 V (0.45 to
* 0.65 V: the held outputs' range at Cf = 4 pF and 1 pF is VCMO +- 0.12 V). The slope of OUT
* against INP is the buffer's gain; OUT - INP at VCMO (0.55 V) is its offset. The differential
* offset (P less N) is what the IP's output sees: zero at nominal, one draw per buffer under
* mismatch. Figures: gbuf (mean of the two slopes), vosb_v (P offset less N offset).
xbias vdd 0 ibota ibp ibn ibph ispare bias
XBP vdd 0 in bop bop ibp buf
XBN vdd 0 in bon bon ibn buf
VDD vdd 0 {vdd}
VIN in 0 0.55
* the bias outputs that no block here takes end in diodes, as their blocks' mirrors load them:
* 4u/4u, the OTA's own bias diode (spice/ota.spice MB1), which holds each output in saturation
XDO ibota ibota 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDH ibph ibph 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDS ispare ispare 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The bias block's zero-current state is also a DC solution: this initial guess (not a
* constraint) starts the operating point in the running state, as its start-up circuit does.
.nodeset v(xbias.ng)=0.3 v(xbias.pg)={vdd-0.55}
.dc vin 0.45 0.65 0.01
.meas dc opl find v(bop) at=0.45
.meas dc oph find v(bop) at=0.65
.meas dc onl find v(bon) at=0.45
.meas dc onh find v(bon) at=0.65
.meas dc opm find v(bop) at=0.55
.meas dc onm find v(bon) at=0.55
.meas dc gbuf param='((oph-opl)+(onh-onl))/(2*0.2)'
.meas dc vosb_v param='opm-onm'
.meas dc vosp_v param='opm-0.55'
.end
