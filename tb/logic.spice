* rocap_logic: the calibration logic rocap_cal (rtl/rocap_cal.sv) in an ngspice deck.
*
* Bench side only: the logic is synthesised for the chip; in simulation it runs as Verilator's
* C++ model inside an XSPICE d_cosim instance, built by `make logic-so` (mk/logic.mk) into
* build/rocap_cal_ng.so from the wrapper tb/cosim/rocap_cal_ng.sv.
*
* Ports: VDD VSS supply; PH1 clock (rising edge inside the reset phase); CMPO comparator output,
* 1 when OUTP > OUTN; RST_N asynchronous reset, active low; T5..T0 trim code {sign, magnitude};
* CALF 1 while calibrating (Cf = 1 pF); DONE 1 once the code is final.
* Parameters: vth input threshold of the bridges (default VDD/2 of the deck), vhi the high level
* that the output bridges give the kit buffers' inputs (default the deck's {vdd}).
*
* The path to the library is in double quotes: ngspice keeps the case of a quoted string, while an
* unquoted path is lower-cased and read as an expression. $ROOT is written out by the tool that
* reads the deck (signoff and scripts/ngrun.tcl both do it in included files).
* d_cosim does not stop the run when the library fails to load: it prints a message and holds every
* output at 0. A bench must therefore check that CALF and DONE move.
.subckt rocap_logic VDD VSS PH1 CMPO RST_N T5 T4 T3 T2 T1 T0 CALF DONE vth={vdd/2} vhi={vdd}

* Input bridges, referred to VSS. Between in_low and in_high the digital value is unknown, which
* the Verilator model ignores (it keeps the last valid value): 100 mV of hysteresis about vth.
AIN [%vd(PH1 VSS) %vd(RST_N VSS) %vd(CMPO VSS)] [ph1_d rstn_d cmpo_d] rocap_logic_in
.model rocap_logic_in adc_bridge in_low={vth-0.05} in_high={vth+0.05}
+ rise_delay=0.1n fall_delay=0.1n

* The logic. Port lists run MSB first into the wrapper's din[2:0] and out of its dout[7:0].
* delay: clock edge to output change, about sg13g2_dfrbp_1's clock-to-Q at light load (0.2-0.3 ns
* in the kit's typical liberty).
ACAL [cmpo_d rstn_d ph1_d] [done_d calf_d t5_d t4_d t3_d t2_d t1_d t0_d] rocap_logic_cal
.model rocap_logic_cal d_cosim simulation="$ROOT/build/rocap_cal_ng.so" delay=0.3n

* Output bridges with real edges (0.5 ns), referred to VSS, each into a kit buffer.
AOUT [done_d calf_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [%vd(done_b VSS) %vd(calf_b VSS) %vd(t5_b VSS) %vd(t4_b VSS) %vd(t3_b VSS) %vd(t2_b VSS)
+  %vd(t1_b VSS) %vd(t0_b VSS)] rocap_logic_out
.model rocap_logic_out dac_bridge out_low=0 out_high={vhi} out_undef={vhi/2}
+ t_rise=0.5n t_fall=0.5n

* Kit buffers (transistor level) drive the pins, as the synthesised logic's output cells would:
* the pins see a real CMOS output with its supply, edges and load dependence.
XBDONE DONE done_b VDD VSS sg13g2_buf_2
XBCALF CALF calf_b VDD VSS sg13g2_buf_2
XBT5 T5 t5_b VDD VSS sg13g2_buf_2
XBT4 T4 t4_b VDD VSS sg13g2_buf_2
XBT3 T3 t3_b VDD VSS sg13g2_buf_2
XBT2 T2 t2_b VDD VSS sg13g2_buf_2
XBT1 T1 t1_b VDD VSS sg13g2_buf_2
XBT0 T0 t0_b VDD VSS sg13g2_buf_2
.ends rocap_logic
