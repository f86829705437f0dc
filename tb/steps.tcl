#!/usr/bin/env tclsh
# steps.tcl: writes tb/steps.spice, the benches' breakpoint source (run: tclsh tb/steps.tcl).
#
# Breakpoints through the events of each clock period where a latch or a switch decides: every
# 2 ns over the 120 ns after CLK rises (S/H opens, STB fires the StrongARM, which decides 15-35 ns
# after CLK at slow, PH2 falls, PH1 rises and clocks the logic), every 1 ns over 10-30 ns of it, every 8 ns over 0.8-1.3 us after
# CLK rises (PH1E and PH1 fall, the Cf reset opens), every 8 ns over the 140 ns after CLK falls
# (PHAZ, PH2 and the electrodes' steps) and every 2 ns over 18-64 ns of it, and every 8 ns over 0.7-1.3 us after CLK falls (PH2S closes the sample-and-hold: 0.74-1.1 us after CLK falls over the corners
# and supplies; every 16 ns there stopped the cal bench at typ, -170 fF, reltol 1e-4, 1.064 us
# after CLK fell, in the CI run of b7e2655, and that deck with every 8 ns ran to its end:
# doc/failures.md). ngspice cuts its step to a tenth of the gap at each breakpoint and never
# steps over one, so the steps there are at most 0.4 g: 0.8 ns through the rise, 3.2 ns through
# the others. No Newton solve then spans a whole regeneration (PSP103 through OSDI has no voltage
# limiting: a latch deciding inside one long step diverges, doc/failures.md).
# The rise window was cut to 2 ns over 0-60 ns and 8 ns over 68-132 ns for a day (6 % fewer time
# points a period): the offset bench's sample 20 at slow with a 1 ohm supply stopped 70 ns after
# CLK rose, and ran to its end with the 2 ns window over 0-120 ns (doc/failures.md). (The
# linearity bench at fast read 0.69 % FS with the cut window and 0.48 % FS without it, both at
# reltol 1e-3, where its figure is the transient's error; 0.236 % FS at 1e-4.)
# What was tried (offset and gain benches at slow, 2026-12-24; doc/failures.md): every 6 ns after
# CLK rose stopped the offset bench 20 ns after CLK rose (the StrongARM); the rise window alone
# stopped the gain bench 1.1 us after CLK fell (PH2S). The first cut's windows (2, 2 and 4 ns,
# and every 5 ns through the 10 us supply ramp) made about 2,500 time points a period.
# The supply ramp, once, every 10 ns over 0-2 us (tramp of tb/refs.spice), then every 20 ns to
# 4 us, through the bias's start-up, which at slow completes only once VDD is up (the OTA's
# cascode bias jumps from 0.28 to 0.54 V between 2.2 and 2.5 us); about 1,500 time points. Without
# it, with the clock running through a 10 us ramp, every offset sample and the linearity bench
# at slow stopped in the ramp at reltol 1e-3 (node vcmi, about 5.2 us); with the clock held
# through it 2 of 30 offset samples still did (4.92 and 4.95 us, VDD near 0.53 V); and with
# breakpoints through the 2 us ramp alone an offset sample and a calibration run at slow stopped
# at 2.21 and 2.24 us, in the bias's start-up (doc/failures.md).
# Bench only: each source drives a 1 Mohm resistor and nothing else.
# The supply ramp and the bias's start-up after it: {from to spacing}, seconds.
set ramp_windows {
    {0       2e-6  10e-9}
    {2.02e-6 4e-6  20e-9}
}
# The periodic source starts td = 0.25 ns late, so that none of its corners (the period's start
# among them) falls on the clock source's corners (k*tp, +1 ns, tp/2, +1 ns): the two sources
# compute their periods' times apart, and two corners a rounding error apart leave ngspice a
# step of that size. Without the delay 4 of 30 samples of make mc-cal at slow stopped with
# "timestep too small" exactly at CLK's fall 25 or 28 periods in, the step 1.25e-19 s (a
# rounding error's size at 250 us), and so did the linearity bench with a 1 ohm supply at
# 280 us; with it two of those samples, rerun from their decks, ran to their ends
# (doc/failures.md). The windows move by 0.25 ns, an eighth of their finest spacing.
set delay 0.25e-9
# The Cf reset's early end (PH1E, then PH1 one delay unit later, about 1.0-1.1 us after CLK
# rises over the corners: spice/phases.spice's second ramp) gets the PH2S window's spacing: the
# core bench at typ stopped with "timestep too small" 1.001 us after CLK rose without it.
# The StrongARM's decision (STB rises 13-22 ns after CLK over the corners and the latch decides
# in 2.6-4.2 ns, drawn comparator as extracted: row cmp_decision) gets every 1 ns over 10-30 ns
# after CLK rises: with every 2 ns there the main bench at fast stopped with "timestep too
# small" 14.0 ns after CLK rose in its 37th period (365.014 us) in the clean-clone CI run of
# 3563590, the first with the drawn comparator; that deck with every 1 ns over 8-40 ns ran past
# that period (to 375 us, where it was cut), and so did it with trtol 1 in place of xtrtol 7,
# at 1.35 times the CPU time (2026-12-25).
# PHAZ falls about 20 ns after CLK falls and PH2 rises one delay unit later, stepping the
# electrodes: every 2 ns over 18-64 ns after CLK falls. With every 8 ns there the gain bench at
# fast with the sensor envelope's far corner (gain_pos_env) stopped with "timestep too small"
# 45.9 ns after CLK fell in its third period (30.0459 us, node vcmi) in the clean-clone CI run of
# 8845800, and that deck with every 2 ns there ran past the stop (to 42 us, where it was cut);
# the CI run of c842715 ran every whole-IP run to its end with it. The records of make
# sensor-sweep, mc-cal and cal-sweep are of decks before the 1 ns and 2 ns windows (not rerun).
set windows {
    {0       16e-9   8e-9  fall}
    {18e-9   64e-9   2e-9  fall}
    {72e-9   140e-9  8e-9  fall}
    {0.70e-6 1.30e-6 8e-9  fall}
    {0       8e-9    2e-9  rise}
    {10e-9   30e-9   1e-9  rise}
    {32e-9   120e-9  2e-9  rise}
    {0.80e-6 1.30e-6 8e-9  rise}
}
set out [open [file join [file dirname [info script]] steps.spice] w]
puts $out "* steps: bench-only breakpoints through each clock period's decisions."
puts $out "* Generated by tb/steps.tcl (do not edit; edit the generator and run it)."
puts $out "* CLK falls at k*tp and rises at (k + 1/2)*tp (tb/env.spice); the PWL repeats every period,"
puts $out "* [format %g $delay] s late, so that no corner of it falls on one of the clock's (tb/steps.tcl)."
puts $out "* Windows (s after the edge, spacing): [join [lmap w $windows {lassign $w a b d e; format {%s %g..%g by %g} $e $a $b $d}] {; }]"
set pts {}
foreach w $windows {
    lassign $w from to step edge
    set n [expr {round(($to - $from)/$step)}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$from + $k*$step}]
        set base [expr {$edge eq "rise" ? "tp/2+" : ""}]
        lappend pts [list $edge $t "{${base}[format %.4g $t]}"]
    }
}
puts -nonewline $out "VSTEPS steps_n 0 pwl("
set v 0
set first 1
set chunk ""
foreach p $pts {
    lassign $p edge t expr
    if {$first && $t == 0} {set expr 0}
    set first 0
    append chunk "$expr $v "
    set v [expr {1 - $v}]
    if {[string length $chunk] > 80} {puts $out ""; puts -nonewline $out "+ $chunk"; set chunk ""}
}
if {$chunk ne ""} {puts $out ""; puts -nonewline $out "+ $chunk"}
puts $out ""
puts $out "+ {tp} 0) r=0 td=[format %g $delay]"
puts $out "RSTEPS steps_n 0 1meg"
# The supply ramp, once, and the 2 us after it.
set ramp {}
set v 0
foreach w $ramp_windows {
    lassign $w from to step
    set n [expr {round(($to - $from) / $step)}]
    for {set k 0} {$k <= $n} {incr k} {
        lappend ramp [format %.4g [expr {$from + $k * $step}]] $v
        set v [expr {1 - $v}]
    }
}
puts $out "* the supply ramp and the bias's start-up, once: [join [lmap w $ramp_windows {lassign $w a b d; format {%g..%g s by %g s} $a $b $d}] {; }]"
puts -nonewline $out "VSTEPR stepr_n 0 pwl("
set chunk ""
foreach {t v} $ramp {
    append chunk "$t $v "
    if {[string length $chunk] > 80} {puts $out ""; puts -nonewline $out "+ $chunk"; set chunk ""}
}
if {$chunk ne ""} {puts $out ""; puts -nonewline $out "+ $chunk"}
puts $out ")"
puts $out "RSTEPR stepr_n 0 1meg"
close $out
