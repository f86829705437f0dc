#!/usr/bin/env tclsh
# make_cases.tcl ?DIR? -- writes the synthetic waveforms and logs that tests/measure.test reads.
#
# Every file in tests/cases except this one and README is written by this script (into DIR,
# by default the folder it lives in), in the layout that ngspice 45 gives with
# `set wr_singlescale`, `set wr_vecnames` and `wrdata`: a header of vector names led by `time`,
# then one row of `% .8e` fields per time point. Rerun it after changing a case; the test
# `cases-current` fails while the committed files differ from what it writes.
#
# The bench cases use a 100 kHz clock (period P = 10 us) sampled 20 times a period, with every
# dcs step at a clock edge and 1 ns long. Their vd is a level, plus a settling tail that dies
# within two periods of each step, plus ripple at the clock frequency and its second harmonic,
# so that only a mean over whole periods after the skipped ones returns the level. The figures
# that the tests expect are typed in tests/measure.test from the parameters below.

set dir [file normalize [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]]
file mkdir $dir

set P 1e-5              ;# clock period
set dt [expr {$P / 20}] ;# sampling step
set edge 1e-9           ;# length of a dcs step
set pi [expr {acos(-1)}]

# One data file: NAMES, then one row per time in TIMES of the values of [ROW t].
proc dat {name names times row} {
    set fd [open [file join $::dir $name] w]
    fconfigure $fd -translation lf
    puts $fd " [join [lmap n $names {format %-15s $n}] { }]"
    foreach t $times {
        puts $fd [join [lmap v [list $t {*}[{*}$row [string trim $t]]] {format "% .8e" $v}] { }]
    }
    close $fd
}

# A file of literal TEXT.
proc text {name text} {
    set fd [open [file join $::dir $name] w]
    fconfigure $fd -translation lf
    puts -nonewline $fd $text
    close $fd
}

# An ngspice-like log: a generated-by line, some ngspice chatter, and LINES.
proc log {name lines} {
    text $name "* written by tests/cases/make_cases.tcl (synthetic, not an ngspice run)\n\nCircuit: synthetic case\n\n[join $lines \n]\n\nNo. of Data Rows : synthetic\n"
}

# The time grid from 0 to TEND in steps of dt, with the EXTRA times added, each time as it
# is written, so that a time on a step reads as the step's own time.
proc grid {tend {extra {}}} {
    set ts {}
    for {set k 0} {$k * $::dt <= $tend * (1 + 1e-12)} {incr k} {lappend ts [expr {$k * $::dt}]}
    return [lsort -real -unique [lmap t [concat $ts $extra] {format "% .8e" $t}]]
}

# The times just after each step of a schedule {t0 v0 t1 v1 ...}.
proc edges {sched} {
    lmap {t v} [lrange $sched 2 end] {expr {$t + $::edge}}
}

# Value of a schedule {t0 v0 t1 v1 ...} at T: the value of the last step before T.
proc level {sched t} {
    set value [lindex $sched 1]
    foreach {te v} $sched {if {$te < $t} {set value $v}}
    return $value
}

# Time since the last step of SCHED before T.
proc since {sched t} {
    set last 0.0
    foreach {te v} $sched {if {$te < $t} {set last $te}}
    return [expr {$t - $last}]
}

# Settling tail: AMP falling linearly to zero over SPAN after each step of SCHED.
proc tail {sched t amp span} {
    set s [since $sched $t]
    expr {$s < $span ? $amp * (1 - $s / $span) : 0.0}
}

# Ripple at the clock frequency and its second harmonic.
proc ripple {t {a1 8e-3} {a2 3e-3}} {
    expr {$a1 * sin(2 * $::pi * $t / $::P) + $a2 * sin(4 * $::pi * $t / $::P + 0.7)}
}

# ---------------------------------------------------------------- procedure cases

# The layout of a real ngspice 45 wrdata file (leading blank, trailing blank, negatives).
text format.dat [join {
    { time            vd              dcs             v(b)            }
    { 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 }
    { 2.00000000e-09 -9.00599270e-03  1.00000000e-13  9.00599270e-03 }
    { 1.98288000e-05 -7.58574035e-03 -1.00000000e-13  7.58574035e-03 }
    { 2.00000000e-05  1.25000000e+00  1.00000000e-13 -1.25000000e-03 }
} \n]\n

# ramp.dat: v = 0.1 + 2e4 t; q = 1e4 |t - 20 us|; p = a pulse of 1.2 V, rising from 10 to
# 11 us, falling from 30 to 31 us, rising again from 40 to 41 us; 1 us steps to 50 us.
proc ramp_row {t} {
    set us [expr {round($t * 1e6)}]
    set p [expr {$us <= 10 ? 0.0 : $us <= 30 ? 1.2 : $us <= 40 ? 0.0 : 1.2}]
    list [expr {0.1 + 2e4 * $t}] [expr {1e4 * abs($t - 20e-6)}] $p
}
set times {}
for {set k 0} {$k <= 50} {incr k} {lappend times [format "% .8e" [expr {$k * 1e-6}]]}
dat ramp.dat {time v q p} $times ramp_row

# ripple.dat: 0.25 V plus 20 mV and 5 mV of ripple at 100 kHz and 200 kHz, ten periods.
proc ripple_row {t} {list [expr {0.25 + [ripple $t 20e-3 5e-3]}]}
dat ripple.dat {time v} [grid [expr {10 * $P}]] ripple_row

# steps.dat: dcs 0 to 3P, +100f to 5P, -100f to 9P, 0 to 10P.
set steps [list 0.0 0.0 [expr {3 * $P}] 1e-13 [expr {5 * $P}] -1e-13 [expr {9 * $P}] 0.0]
proc steps_row {t} {list [level $::steps $t]}
dat steps.dat {time dcs} [grid [expr {10 * $P}] [edges $steps]] steps_row

# settle.dat: vd = 0.125 V, a 40 mV tail over the first two periods, and ripple; six periods.
proc settle_row {t} {list [expr {0.125 + [tail {0.0 0} $t 40e-3 [expr {2 * $::P}]] + [ripple $t]}] 0.0}
dat settle.dat {time vd dcs} [grid [expr {6 * $P}]] settle_row

# short.dat: ripple.dat's waveform, cut at 60 us.
dat short.dat {time v} [grid 60e-6] ripple_row

# Broken files.
text empty.dat ""
text noheader.dat " 0.00000000e+00  1.00000000e+00 \n 1.00000000e-06  2.00000000e+00 \n"
text onerow.dat " time            v               \n 0.00000000e+00  1.00000000e+00 \n"
text backwards.dat [join {
    { time            v               }
    { 0.00000000e+00  1.00000000e+00 }
    { 2.00000000e-06  2.00000000e+00 }
    { 1.90000000e-06  3.00000000e+00 }
    { 3.00000000e-06  4.00000000e+00 }
} \n]\n
# Two rows that print the same time (a step shorter than wrdata's digits): the first is kept.
text sametime.dat [join {
    { time            v               }
    { 0.00000000e+00  1.00000000e+00 }
    { 2.00000000e-06  2.00000000e+00 }
    { 2.00000000e-06  3.00000000e+00 }
    { 3.00000000e-06  4.00000000e+00 }
} \n]\n
set good [join {
    { time            v               w               }
    { 0.00000000e+00  1.00000000e+00  5.00000000e-01 }
    { 1.00000000e-06  2.00000000e+00  5.00000000e-01 }
    { 2.00000000e-06  3.00000000e+00  5.00000000e-01 }
} \n]
text truncated.dat "$good\n 3.00000000e-06  4.000000"
text truncated_num.dat "$good\n 3.00000000e-06  4.00000000e+00  5.0000e"
# A last line cut inside its last number, to a shorter number that still parses.
text truncated_short.dat "$good\n 3.00000000e-06  4.00000000e+00  5.000"
# A file whose lines are whole but whose last line lacks its newline.
text nonewline.dat "$good\n 3.00000000e-06  4.00000000e+00  5.00000000e-01"
text garbled.dat [string map {{ 2.00000000e+00} { 2.0000O000e+00}} $good]\n
text nan.dat [string map {{ 2.00000000e+00} { nan           }} $good]\n

log params.log {
    {cf_eff = 4.0e-12}
    {up = 1}
    {down = 2}
    {vp = 0.6}
    {gain_meas           =  1.234000e-01 at=  5.000000e-06}
    {cf_eff = 4.12e-12}
    {up = 2}
    {down = 1}
    {vbad = 0.6x}
    {vnan = nan}
    {cf_effx = 9}
}

# ---------------------------------------------------------------- bench cases

# Gain bench: 2 VP / CF per farad, times 1 + error, for each sign of dcs.
proc gain_case {folder sched vp cf off errpos errneg {sign 1} {factor 1}} {
    set g [expr {2 * $vp / $cf}]
    set gp [expr {$sign * $factor * $g * (1 + $errpos / 100.0)}]
    set gn [expr {$sign * $factor * $g * (1 + $errneg / 100.0)}]
    file mkdir [file join $::dir $folder]
    set tend [lindex $sched end-1]
    set sched [lrange $sched 0 end-2]
    set row [list apply {{sched off gp gn t} {
        set dcs [level $sched $t]
        set vd [expr {$off + ($dcs > 0 ? $gp : $gn) * $dcs
                      + [tail $sched $t 20e-3 [expr {2 * $::P}]] + [ripple $t]}]
        list $vd $dcs
    }} $sched $off $gp $gn]
    dat $folder/gain.dat {time vd dcs} [grid $tend [edges $sched]] $row
    log $folder/run.log [list "cf_eff = $cf" "vp = $vp" "fclk = 1e5" "tstop = $tend"]
}
# Steps 0, +100f, -100f of eight periods each; the last pair of the schedule is the end.
set order1 [list 0.0 0.0 80e-6 1e-13 160e-6 -1e-13 240e-6 {}]
set order2 [list 0.0 -1e-13 80e-6 1e-13 160e-6 0.0 240e-6 {}]
gain_case gain       $order1 0.6 4.12e-12 3.7e-3 1.2 -0.7
gain_case gain_order $order2 0.6 4.12e-12 -1.6e-3 -2.1 0.9
gain_case gain_swap  $order1 0.6 4.12e-12 3.7e-3 1.2 -0.7 -1
gain_case gain_x2    $order1 0.6 4.12e-12 3.7e-3 1.2 -0.7 1 2

# Gain bench with a power-up: the zero level from t = 0 carries a 20 mV tail over its first 8
# periods (the bias, the CMFB and the CDS memory settling), the steps a 20 mV tail over 2; the
# log asks for 3 periods after a step and 9 after the start (settle_periods). Zero level for 12
# periods, then +100f and -100f for 6 each; +1.2 % and -0.7 %.
proc gain_settle_case {folder settle} {
    set sched [list 0.0 0.0 120e-6 1e-13 180e-6 -1e-13]
    set g [expr {2 * 0.6 / 4.12e-12}]
    file mkdir [file join $::dir $folder]
    set row [list apply {{sched g t} {
        set dcs [level $sched $t]
        set gain [expr {$g * ($dcs > 0 ? 1.012 : 0.993)}]
        set tl [expr {$t < 120e-6 ? [tail {0.0 0} $t 20e-3 [expr {8 * $::P}]]
                      : [tail $sched $t 20e-3 [expr {2 * $::P}]]}]
        list [expr {3.7e-3 + $gain * $dcs + $tl + [ripple $t]}] $dcs
    }} $sched $g]
    dat $folder/gain.dat {time vd dcs} [grid 240e-6 [edges $sched]] $row
    log $folder/run.log [list "cf_eff = 4.12e-12" "vp = 0.6" "fclk = 1e5" "tstop = 240e-6" \
        "skip_periods = 3" "settle_periods = $settle"]
}
gain_settle_case gain_settle 9
gain_settle_case gain_unsettled 3

# Linearity bench, as tb/linearity.sp runs it: the supply ramps over the first period, dcs is
# held at -100 fF from t = 0, and the first level starts 11 periods in (no step: dcs does not
# move); then nine levels of 25 fF from -100 to +100 fF and a tenth back at -100 fF, 10 periods
# each, every step 100 ns long starting at 0.7 of a period (in phase 1). vd is a line of gain
# error ERR plus a residue D2 P2(k) + D3 P3(k) (k = -4..4) orthogonal to any line, so that the
# least-squares line is the true one; a 0.2 V power-up tail over two periods and 20 mV tails
# after each step; ripple. FIRST is added to the whole first level (a level read before it has
# settled) and RET to the tenth. LEVELS is 10, or 9 for a bench without the return.
proc linearity_case {folder d2 d3 first ret {levels 10}} {
    set vp 0.6
    set cf 1.03e-12
    set err -0.4
    set g [expr {2 * $vp / $cf * (1 + $err / 100.0)}]
    set sched [list 0.0 -1e-13]
    set t0 [expr {11.7 * $::P}]
    foreach k [lrange {-4 -3 -2 -1 0 1 2 3 4 -4} 1 [expr {$levels - 1}]] {
        set t0 [expr {$t0 + 10 * $::P}]
        lappend sched $t0 [expr {$k * 25e-15}]
    }
    set tend [expr {$t0 + 10 * $::P}]
    set t1 [expr {21.7 * $::P}]
    file mkdir [file join $::dir $folder]
    set row [list apply {{sched g d2 d3 first ret t1 t10 t} {
        set dcs [level $sched $t]
        set k [expr {round($dcs / 25e-15)}]
        set res [expr {$d2 * ($k * $k - 20 / 3.0) + $d3 * ($k ** 3 - 11.8 * $k)}]
        if {$t <= $t1} {set res [expr {$res + $first}]}
        if {$t > $t10} {set res [expr {$res + $ret}]}
        set up [expr {$t < 2 * $::P ? 0.2 * (1 - $t / (2 * $::P)) : 0.0}]
        list [expr {2.1e-3 + $g * $dcs + $res + $up + [tail $sched $t 20e-3 [expr {2 * $::P}]]
                    + [ripple $t]}] $dcs
    }} $sched $g $d2 $d3 $first $ret $t1 [expr {$levels == 10 ? $t0 : 2 * $tend}]]
    set edges [lmap {t v} [lrange $sched 2 end] {expr {$t + 100e-9}}]
    dat $folder/linearity.dat {time vd dcs} [grid $tend $edges] $row
    log $folder/run.log [list "cf_eff = $cf" "vp = $vp" "fclk = 1e5" "skip_periods = 7" \
        "tstop = [format %.6g $tend]"]
}
# Settled: the return reads 0.05 mV below the first level (-0.043 % FS), worst point at +100 fF.
linearity_case linearity       50e-6  20e-6 0.0     -0.05e-3
# Settled: the return reads 0.08 mV above (+0.069 % FS), worst point at -100 fF.
linearity_case linearity_rev   50e-6 -20e-6 0.0      0.08e-3
# The first level read 0.4 mV high, before it settled: the return misses it by -0.345 % FS.
linearity_case linearity_drift 50e-6  20e-6 0.4e-3   0.0
# The old bench's shape: nine levels and no return.
linearity_case linearity_nine  50e-6  20e-6 0.0      0.0 9

# Offset bench: dcs held at 0, -2.35 mV, a 40 mV power-up tail over two periods, ten periods.
file mkdir [file join $dir offset]
proc offset_row {t} {list [expr {-2.35e-3 + [tail {0.0 0} $t 40e-3 [expr {2 * $::P}]] + [ripple $t]}] 0.0}
dat offset/offset.dat {time vd dcs} [grid [expr {10 * $P}]] offset_row
log offset/run.log {{vp = 0.6} {fclk = 1e5}}

# Calibration: rstn high at power-up, low from 5 us, released at 20 us (10 ns edges);
# done high at power-up (unknown state), low from 5 us, rising at TDONE. vd swings during the
# search and then sits at RES, with a 30 mV tail over three periods after done.
proc rstn_at {t} {
    expr {$t <= 5e-6 ? 1.2 : $t < 5.01e-6 ? 1.2 * (5.01e-6 - $t) / 1e-8
          : $t <= 20e-6 ? 0.0 : $t < 20.01e-6 ? 1.2 * ($t - 20e-6) / 1e-8 : 1.2}
}
proc done_at {t tdone} {
    expr {$t <= 5e-6 ? 1.2 : $t < 5.01e-6 ? 1.2 * (5.01e-6 - $t) / 1e-8
          : $t <= $tdone ? 0.0 : $t < $tdone + 1e-8 ? 1.2 * ($t - $tdone) / 1e-8 : 1.2}
}
proc cal_vd {t tdone res} {
    if {$t <= $tdone} {
        return [expr {0.2 * (int($t / 2e-5) % 2 ? -1 : 1) * exp(-$t / 50e-6) + [ripple $t]}]
    }
    expr {$res + [tail [list 0.0 0 $tdone 0] $t 30e-3 [expr {3 * $::P}]] + [ripple $t]}
}
proc cal_case {folder tdone tend res} {
    file mkdir [file join $::dir $folder]
    set row [list apply {{tdone res t} {
        list [cal_vd $t $tdone $res] 0.0 [done_at $t $tdone] [rstn_at $t]
    }} $tdone $res]
    dat $folder/cal.dat {time vd dcs done rstn} \
        [grid $tend [list 5.01e-6 20.01e-6 [expr {$tdone + 1e-8}]]] $row
    log $folder/run.log {{mis = 2.3e-13} {fclk = 1e5}}
}
# done 14 periods after release (14 periods), then 3 + 5.5 periods.
cal_case cal       160e-6 245e-6 4.1e-3
# done 14.3 periods after release (15 periods), then 3 + 5.5 periods.
cal_case cal_late  163e-6 248e-6 -7.3e-3
# done as in cal, then only 3 + 1.5 periods.
cal_case cal_short 160e-6 205e-6 4.1e-3

# Main bench: calibration as in cal (done at 160 us), dcs +100f before the reset (which must
# not count), 0 to 200 us, +100f to 280 us, -100f to 360 us; vd = 2.2 mV + gain * dcs.
file mkdir [file join $dir main]
set msched [list 0.0 1e-13 5e-6 0.0 200e-6 1e-13 280e-6 -1e-13]
proc main_row {t} {
    set g [expr {2 * 0.6 / 1.03e-12}]
    set dcs [level $::msched $t]
    if {$t <= 160e-6} {
        set vd [cal_vd $t 160e-6 0.0]
    } else {
        set gain [expr {$g * ($dcs > 0 ? 1.012 : 0.993)}]
        set vd [expr {2.2e-3 + $gain * $dcs + [tail $::msched $t 20e-3 [expr {2 * $::P}]]
                      + [ripple $t]}]
    }
    list $vd $dcs [done_at $t 160e-6] [rstn_at $t]
}
dat main/main.dat {time vd dcs done rstn} \
    [grid 360e-6 [concat {5.01e-6 20.01e-6 160.01e-6} [edges $msched]]] main_row
log main/run.log {{cf_eff = 1.03e-12} {vp = 0.6} {fclk = 1e5} {tstop = 3.6e-4}}

# Main bench with the Cf = 2 pF levels: as main to 360 us, then at tcf = 360 us Cf goes to
# 2.06 pF: +100f to 440 us, -100f to 520 us, at +2.0 % and -1.0 % of 2 VP / 2.06 pF.
file mkdir [file join $dir main_cf2]
set msched2 [concat $msched [list 360e-6 1e-13 440e-6 -1e-13]]
proc main2_row {t} {
    if {$t <= 360e-6} {return [main_row $t]}
    set g [expr {2 * 0.6 / 2.06e-12}]
    set dcs [level $::msched2 $t]
    set gain [expr {$g * ($dcs > 0 ? 1.02 : 0.99)}]
    set vd [expr {2.2e-3 + $gain * $dcs + [tail $::msched2 $t 20e-3 [expr {2 * $::P}]] + [ripple $t]}]
    list $vd $dcs [done_at $t 160e-6] [rstn_at $t]
}
dat main_cf2/main.dat {time vd dcs done rstn} \
    [grid 520e-6 [concat {5.01e-6 20.01e-6 160.01e-6} [edges $msched2]]] main2_row
log main_cf2/run.log {{cf_eff = 1.03e-12} {cf2_eff = 2.06e-12} {tcf = 3.6e-4} {vp = 0.6}
    {fclk = 1e5} {tstop = 5.2e-4}}
# The same with tcf before done: the log is wrong, and the run must fail.
file mkdir [file join $dir main_cf2_early]
dat main_cf2_early/main.dat {time vd dcs done rstn} \
    [grid 520e-6 [concat {5.01e-6 20.01e-6 160.01e-6} [edges $msched2]]] main2_row
log main_cf2_early/run.log {{cf_eff = 1.03e-12} {cf2_eff = 2.06e-12} {tcf = 1.0e-4} {vp = 0.6}
    {fclk = 1e5} {tstop = 5.2e-4}}

# A run folder with a log and no data.
file mkdir [file join $dir nodata]
log nodata/run.log {{cf_eff = 4.12e-12} {vp = 0.6} {fclk = 1e5}}
