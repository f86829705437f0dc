# rocap_cal: constraints of the calibration logic, read by the flow (flow/config.mk) and by the
# corner-by-corner timing of flow/run.tcl. Units are sg13g2_stdcell's: ns and pF.

current_design rocap_cal

# PH1 at the 250 kHz stretch clock, the tighter of the two clock rates (100 kHz nominal).
# The stock flow reads this line's value for yosys-abc's period: keep its form.
set clk_period 4000
create_clock -name clk -period $clk_period [get_ports clk]

# PH1 comes from the phase generator's transistor-level inverters, not from a tree: margin for
# its edge jitter beyond the derate.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Every input, PH1 included, is driven by a kit cell of moderate strength; the strongest
# assumption the phase generator and the SR latch justify is a 4x buffer.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# cmp: the comparator's SR latch changes only at the strobe, which fires 31-50 ns before PH1
# rises, and settles within 2.6 ns at fast and 4.2 ns at slow (row cmp_decision of
# signoff/cmp.toml, the drawn comparator as extracted, at 1 mV). Latest change: 28 ns before
# the edge at fast, taken as 25 ns; earliest: 50 ns before it. Both count from the previous edge.
set_input_delay -clock clk -max [expr {$clk_period - 25}] [get_ports cmp]
set_input_delay -clock clk -min [expr {$clk_period - 50}] [get_ports cmp]

# rst_n: an asynchronous reset from the system, released away from clock edges. A generous
# window (released anywhere in the first half period after an edge) keeps recovery and removal
# timed rather than cut.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# trim[5:0], calf, done drive kit switches at transistor level and must settle within the reset
# phase, half a period: required by period/2 after the edge. Nothing samples them at the edge
# itself, so the earliest change may follow it at once (min 0 keeps the hold check).
set_output_delay -clock clk -max [expr {$clk_period / 2}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Each output's load: the gates of its switches and the wire to them, about 10 fF.
set_load 0.010 [all_outputs]
