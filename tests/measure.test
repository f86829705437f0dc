# measure.test -- tcltest cases of scripts/measure.tcl and scripts/post.tcl.
#
# The waveforms are synthetic, with known answers, written by tests/cases/make_cases.tcl; the
# figures expected here are typed in from the parameters given there. Each known answer is
# tight: a factor of 2, a swapped sign or a swapped edge fails it. Run by tests/all.tcl.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts measure.tcl]
cd $root

set P 1e-5
set pi [expr {acos(-1)}]

# ok when A is within TOL of B, else what was got.
proc near {a b tol} {
    if {[string is double -strict $a] && abs($a - $b) <= $tol} {return ok}
    return "got $a, want $b +- $tol"
}

# ok when the nested lists A and B hold the same shape and numbers within TOL.
proc near_lists {a b tol} {
    if {[llength $a] != [llength $b]} {return "got $a, want $b"}
    foreach x $a y $b {
        if {[llength $y] > 1 || [llength $x] > 1} {
            if {[near_lists $x $y $tol] ne "ok"} {return "got $a, want $b"}
        } elseif {[near $x $y $tol] ne "ok"} {
            return "got $a, want $b"
        }
    }
    return ok
}

# ok when X reads outside +-3 %.
proc outside3 {x} {expr {abs($x) > 3 ? "ok" : "$x reads inside +-3 %"}}

proc data {name args} {rocap::read_data [file join $::cases $name] {*}$args}

# Runs post.tcl BENCH on the case folder DIR with the bench environment, changed by ENV
# (name value, an empty value unsets). Returns {exit-status stdout stderr}.
proc post {bench dir {env {}}} {
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $dir SIGNOFF_FCLK 1e5 SIGNOFF_VDD 1.2 SIGNOFF_CORNER typ]
    foreach {name value} $env {
        if {$value eq ""} {unset -nocomplain ::env($name)} else {set ::env($name) $value}
    }
    set out [file join [temporaryDirectory] post.stdout]
    set err [file join [temporaryDirectory] post.stderr]
    set status [catch {exec [info nameofexecutable] [file join $::root scripts post.tcl] \
        {*}$bench > $out 2> $err} message opts]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set rc 0
    if {$status} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "($message)"}]
    }
    set result [list $rc [slurp $out] [slurp $err]]
    file delete $out $err
    return $result
}

# The figures printed by post as a dict; error on a line that is not `name = number`.
proc figures {out} {
    set d [dict create]
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line - name value] || ![string is double -strict $value]} {
            error "not a figure: $line"
        }
        dict set d $name $value
    }
    return $d
}

# ok when post exited 0 and printed exactly the figures of WANT within TOL.
proc check_post {result want tol} {
    lassign $result rc out stderr
    if {$rc != 0} {return "exit $rc: $stderr"}
    set got [figures $out]
    if {[lsort [dict keys $got]] ne [lsort [dict keys $want]]} {return "printed [dict keys $got]"}
    set bad {}
    dict for {name value} $want {
        set r [near [dict get $got $name] $value $tol]
        if {$r ne "ok"} {lappend bad "$name: $r"}
    }
    return [expr {[llength $bad] ? [join $bad "; "] : "ok"}]
}

# ok when post failed: non-zero exit, a message on stderr matching PATTERN, no figures.
proc check_fail {result pattern} {
    lassign $result rc out stderr
    if {$rc == 0} {return "exit 0, printed: $out"}
    if {![string match $pattern $stderr]} {return "exit $rc, stderr: $stderr"}
    if {[string trim $out] ne ""} {return "printed figures on failure: $out"}
    return ok
}

# A run folder under the temporary directory holding FILES {name text}.
proc folder {name files} {
    set dir [makeDirectory $name]
    foreach {file text} $files {
        set fd [open [file join $dir $file] w]
        puts -nonewline $fd $text
        close $fd
    }
    return $dir
}

proc slurp {file} {
    set fd [open $file]
    set text [read $fd]
    close $fd
    return $text
}

# ------------------------------------------------------------------------ the cases

test cases-current {the committed cases are what make_cases.tcl writes} -body {
    set out [file join [temporaryDirectory] cases]
    file delete -force $out
    exec [info nameofexecutable] [file join $cases make_cases.tcl] $out
    set diff {}
    foreach file [glob -directory $out -tails * */*] {
        if {[file isdirectory [file join $out $file]]} continue
        if {![file exists [file join $cases $file]]
                || [slurp [file join $out $file]] ne [slurp [file join $cases $file]]} {
            lappend diff $file
        }
    }
    foreach file [glob -directory $cases -tails * */*] {
        if {$file in {make_cases.tcl README.md} || [file isdirectory [file join $cases $file]]} continue
        # hand-written inputs of other test files, not make_cases.tcl's
        if {[lindex [file split $file] 0] in {model datasheet calrecord}} continue
        if {![file exists [file join $out $file]]} {lappend diff "$file (not written)"}
    }
    lsort $diff
} -cleanup {
    file delete -force $out
} -result {}

# ------------------------------------------------------------------------ read_data

test read_data-format {ngspice's wrdata layout: names, leading and trailing blanks, signs} -body {
    set d [data format.dat]
    list [dict keys $d] [near_lists [dict values $d] {
        {0 2e-9 1.98288e-5 2e-5}
        {0 -9.00599270e-03 -7.58574035e-03 1.25}
        {0 1e-13 -1e-13 1e-13}
        {0 9.00599270e-03 7.58574035e-03 -1.25e-03}} 0]
} -result {{time vd dcs v(b)} ok}

test read_data-rows {every row is read} -body {
    set d [data ramp.dat]
    list [llength [dict get $d time]] [lindex [dict get $d time] end] [lindex [dict get $d v] end]
} -result {51 5.00000000e-05 1.10000000e+00}

test read_data-until-reached {-until at the last time passes} -body {
    lindex [dict get [data short.dat -until 60e-6] time] end
} -result {6.00000000e-05}

test read_data-until-short {a run cut short fails with -until} -body {
    data short.dat -until 100e-6
} -returnCodes error -match glob -result {*ends at 6.00000000e-05 s, before 0.0001 s: the run was cut short}

test read_data-missing {a missing file fails} -body {
    data nothere.dat
} -returnCodes error -match glob -result {read_data: no data file */nothere.dat}

test read_data-empty {an empty file fails} -body {
    data empty.dat
} -returnCodes error -match glob -result {*empty.dat is empty}

test read_data-noheader {a file without its header fails} -body {
    data noheader.dat
} -returnCodes error -match glob -result {*has no header*}

test read_data-truncated {a last row cut mid-way fails} -body {
    data truncated.dat
} -returnCodes error -match glob -result {*line 5 has 2 fields, not 3 (truncated?)}

test read_data-truncated-number {a last row cut inside a number fails} -body {
    data truncated_num.dat
} -returnCodes error -match glob -result {*"5.0000e" is not a number}

test read_data-truncated-short {a last line cut to a shorter number that still parses fails} -body {
    data truncated_short.dat
} -returnCodes error -match glob -result {*line 5 is not in wrdata's format (3 fields of % .8e):  3.00000000e-06  4.00000000e+00  5.000}

test read_data-no-newline {a file without its final newline fails} -body {
    data nonewline.dat
} -returnCodes error -match glob -result {*nonewline.dat does not end with a newline*}

test read_data-garbled {a garbled number fails} -body {
    data garbled.dat
} -returnCodes error -match glob -result {*not a number (2.0000O000e+00)}

test read_data-nan {nan fails} -body {
    data nan.dat
} -returnCodes error -match glob -result {*not a number (nan)}

test read_data-one-row {fewer than 2 rows fail} -body {
    data onerow.dat
} -returnCodes error -match glob -result {*1 row(s) of data, fewer than 2}

test read_data-backwards {a time that decreases fails} -body {
    data backwards.dat
} -returnCodes error -match glob -result {*time decreases at row 3 (1.90000000e-06 after 2.00000000e-06)}

test read_data-same-time {of two rows that print the same time, the first is kept} -body {
    set d [data sametime.dat]
    list [dict get $d time] [dict get $d v]
} -result {{0.00000000e+00 2.00000000e-06 3.00000000e-06} {1.00000000e+00 2.00000000e+00 4.00000000e+00}}

test read_data-option {an unknown option fails} -body {
    data ramp.dat -till 1
} -returnCodes error -match glob -result {*unknown option "-till"*}

test read_data-until-garbled {a garbled -until fails} -body {
    data ramp.dat -until 1e-5s
} -returnCodes error -match glob -result {*is not a number}

# ------------------------------------------------------------------------ read_log

test read_log-known {the last value of each name; a longer name is another name} -body {
    rocap::read_log [file join $cases params.log] {cf_eff vp gain_meas}
} -result {cf_eff 4.12e-12 vp 0.6 gain_meas 0.1234}

test read_log-both-orders {the last value is taken, rising or falling} -body {
    rocap::read_log [file join $cases params.log] {up down}
} -result {up 2.0 down 1.0}

test read_log-missing-file {a missing log fails} -body {
    rocap::read_log [file join $cases none.log] vp
} -returnCodes error -match glob -result {read_log: no log *none.log}

test read_log-missing-name {a name that the log does not print fails} -body {
    rocap::read_log [file join $cases params.log] {vp fclk}
} -returnCodes error -match glob -result {*prints no "fclk = number"}

test read_log-garbled {a garbled value fails} -body {
    rocap::read_log [file join $cases params.log] vbad
} -returnCodes error -match glob -result {*vbad: "0.6x" is not a number}

test read_log-nan {nan fails} -body {
    rocap::read_log [file join $cases params.log] vnan
} -returnCodes error -match glob -result {*vnan: "nan" is not a number}

# ------------------------------------------------------------------------ mean

test mean-ramp {the mean of a ramp, interpolated at both ends} -body {
    near [rocap::mean [data ramp.dat] v 3.3e-6 17.9e-6] [expr {0.1 + 2e4 * 10.6e-6}] 1e-12
} -result ok

test mean-vee {the trapezoid mean of |t - 20 us| over 12.5 to 30 us} -body {
    near [rocap::mean [data ramp.dat] q 12.5e-6 30e-6] [expr {1e4 * (7.5e-6 ** 2 + 10e-6 ** 2) / 2 / 17.5e-6}] 1e-12
} -result ok

test mean-whole {the mean over all the data} -body {
    near [rocap::mean [data ramp.dat] v 0 50e-6] 0.6 1e-12
} -result ok

test mean-ripple {ripple at the clock does not move a mean over whole periods} -body {
    near [rocap::mean [data ripple.dat] v 13.7e-6 [expr {13.7e-6 + 5 * $P}]] 0.25 1e-9
} -result ok

test mean-ripple-half {over 5.5 periods the ripple does move the mean (20 mV / 5.5 pi)} -body {
    near [rocap::mean [data ripple.dat] v 0 [expr {5.5 * $P}]] [expr {0.25 + 0.02 / (5.5 * $pi)}] 2e-5
} -result ok

test mean-outside {a window reaching before the data fails} -body {
    rocap::mean [data ramp.dat] v -1e-6 1e-5
} -returnCodes error -match glob -result {*is not inside the data*}

test mean-outside-end {a window reaching past the data fails} -body {
    rocap::mean [data ramp.dat] v 0 51e-6
} -returnCodes error -match glob -result {*is not inside the data*}

test mean-empty {an empty window fails} -body {
    rocap::mean [data ramp.dat] v 2e-5 2e-5
} -returnCodes error -match glob -result {*empty window*}

test mean-no-vector {a missing vector fails} -body {
    rocap::mean [data ramp.dat] vd 0 1e-5
} -returnCodes error -match glob -result {no vector "vd"*}

# ------------------------------------------------------------------------ segments

test segments-steps {steps at clock edges, 1 ns long, both signs} -body {
    near_lists [rocap::segments [data steps.dat] dcs] [list \
        [list 0 0 [expr {3 * $P}]] \
        [list 1e-13 [expr {3 * $P + 1e-9}] [expr {5 * $P}]] \
        [list -1e-13 [expr {5 * $P + 1e-9}] [expr {9 * $P}]] \
        [list 0 [expr {9 * $P + 1e-9}] [expr {10 * $P}]]] 1e-16
} -result ok

test segments-constant {a constant vector is one segment} -body {
    near_lists [rocap::segments [data settle.dat] dcs] [list [list 0 0 [expr {6 * $P}]]] 1e-16
} -result ok

test segments-none {a vector that never holds has no segment} -body {
    rocap::segments [data ramp.dat] v
} -result {}

test segments-no-vector {a missing vector fails} -body {
    rocap::segments [data ramp.dat] dcs
} -returnCodes error -match glob -result {no vector "dcs"*}

# ------------------------------------------------------------------------ settled

test settled-known {the level, after the 40 mV tail of two periods, ripple removed} -body {
    near [rocap::settled [data settle.dat] vd [list 0 0 [expr {6 * $P}]] $P 3] 0.125 1e-9
} -result ok

test settled-skip {without the skip the tail enters: 40 mV x 1 period / 6 periods} -body {
    near [rocap::settled [data settle.dat] vd [list 0 0 [expr {6 * $P}]] $P 0] [expr {0.125 + 0.04 / 6}] 1e-9
} -result ok

test settled-whole {only the whole periods of a segment 5.5 periods long are used} -body {
    near [rocap::settled [data ripple.dat] v [list 0 0 [expr {5.5 * $P}]] $P 0] 0.25 1e-9
} -result ok

test settled-ripple {ripple does not move the mean, from an edge off the clock's phase} -body {
    near [rocap::settled [data ripple.dat] v [list 0 1.3e-6 1e-4] $P 1] 0.25 1e-9
} -result ok

test settled-too-short {no whole period left after the skip fails} -body {
    rocap::settled [data settle.dat] vd [list 0 0 [expr {3.9 * $P}]] $P 3
} -returnCodes error -match glob -result {*holds no whole period*}

test settled-edge {a level of 5 periods after its step, whose 100 ns edge starts the segment late, gives its last whole period} -body {
    near [rocap::settled [data settle.dat] vd [list 0 1e-7 [expr {5 * $P}]] $P 4] 0.125 1e-9
} -result ok

test settled-edge-250k {the same at 250 kHz, where the 100 ns edge is 2.5 % of a period} -body {
    set p4 4e-6
    near [rocap::settled [data settle.dat] vd [list 0 [expr {6 * $P - 5 * $p4 + 1e-7}] [expr {6 * $P}]] $p4 4] \
        [rocap::mean [data settle.dat] vd [expr {6 * $P - $p4}] [expr {6 * $P}]] 1e-12
} -result ok

test settled-end {the periods read end at the segment's end: with the tail in the first 2 of 6 periods, skip 3 reads the last 3} -body {
    near [rocap::settled [data settle.dat] vd [list 0 0 [expr {6 * $P}]] $P 3] \
        [rocap::mean [data settle.dat] vd [expr {3 * $P}] [expr {6 * $P}]] 1e-12
} -result ok

test settled-edge-long {a shortfall of more than 5 % of a period is not a whole period} -body {
    rocap::settled [data settle.dat] vd [list 0 [expr {0.06 * $P}] [expr {5 * $P}]] $P 4
} -returnCodes error -match glob -result {settled: the segment * holds no whole period of * s after 4 skipped}

test settled-bad-segment {a segment that is not {value t_start t_end} fails} -body {
    rocap::settled [data settle.dat] vd {0 0} $P 3
} -returnCodes error -match glob -result {*a segment is*}

# ------------------------------------------------------------------------ gain_error

# The gain bench's numbers: Vp 0.6 V, Cf 4.12 pF, 100 fF, 3.7 mV at zero.
set g4 [expr {2 * 1e-13 * 0.6 / 4.12e-12}]

test gain_error-pos {+1.2 % at +100 fF} -body {
    near [rocap::gain_error [expr {3.7e-3 + 1.012 * $g4}] 3.7e-3 1e-13 0.6 4.12e-12] 1.2 1e-9
} -result ok

test gain_error-neg {-0.7 % at -100 fF} -body {
    near [rocap::gain_error [expr {3.7e-3 - 0.993 * $g4}] 3.7e-3 -1e-13 0.6 4.12e-12] -0.7 1e-9
} -result ok

test gain_error-double {a gain twice too large reads +100 %} -body {
    set e [rocap::gain_error [expr {3.7e-3 + 2 * $g4}] 3.7e-3 1e-13 0.6 4.12e-12]
    list [near $e 100 1e-9] [outside3 $e]
} -result {ok ok}

test gain_error-half {a gain half too small reads -50 %} -body {
    set e [rocap::gain_error [expr {3.7e-3 + 0.5 * $g4}] 3.7e-3 1e-13 0.6 4.12e-12]
    list [near $e -50 1e-9] [outside3 $e]
} -result {ok ok}

test gain_error-swapped {a swapped sign reads -200 %} -body {
    set e [rocap::gain_error [expr {3.7e-3 - $g4}] 3.7e-3 1e-13 0.6 4.12e-12]
    list [near $e -200 1e-9] [outside3 $e]
} -result {ok ok}

test gain_error-zero-dc {a zero step fails} -body {
    rocap::gain_error 0.03 0 0 0.6 4e-12
} -returnCodes error -match glob -result {*needs DC != 0*}

test gain_error-zero-cf {a zero Cf fails} -body {
    rocap::gain_error 0.03 0 1e-13 0.6 0
} -returnCodes error -match glob -result {*CF > 0*}

test gain_error-garbled {a garbled argument fails} -body {
    rocap::gain_error 0.03x 0 1e-13 0.6 4e-12
} -returnCodes error -match glob -result {*VPLUS: "0.03x" is not a number}

# ------------------------------------------------------------------------ span_error

# The main bench's numbers: Vp 0.6 V, Cf 1.03 pF, +-100 fF, 2.2 mV offset.
set g1 [expr {2 * 1e-13 * 0.6 / 1.03e-12}]

test span_error-known {+1.2 % and -0.7 % give +0.25 % over the span} -body {
    near [rocap::span_error [expr {2.2e-3 + 1.012 * $g1}] [expr {2.2e-3 - 0.993 * $g1}] 1e-13 0.6 1.03e-12] 0.25 1e-9
} -result ok

test span_error-double {a gain twice too large reads +100 %} -body {
    set e [rocap::span_error [expr {2.2e-3 + 2 * $g1}] [expr {2.2e-3 - 2 * $g1}] 1e-13 0.6 1.03e-12]
    list [near $e 100 1e-9] [outside3 $e]
} -result {ok ok}

test span_error-swapped {a swapped sign reads -200 %} -body {
    set e [rocap::span_error [expr {2.2e-3 - $g1}] [expr {2.2e-3 + $g1}] 1e-13 0.6 1.03e-12]
    list [near $e -200 1e-9] [outside3 $e]
} -result {ok ok}

test span_error-negative-dc {DC must be positive} -body {
    rocap::span_error 0.1 -0.1 -1e-13 0.6 1e-12
} -returnCodes error -match glob -result {*needs DC > 0*}

# ------------------------------------------------------------------------ inl_pct

# Nine points at 25 fF steps on 2.1 mV + 1.16 V/pF x, plus a residue D2 P2(k) + D3 P3(k)
# (k = -4..4) that no line fits, so that the least-squares line is the true one and the
# answer is max|residue| / (slope x 100 fF).
proc inl_case {d2 d3 {slope 1.16e12}} {
    set xs {}; set ys {}
    set worst 0
    for {set k -4} {$k <= 4} {incr k} {
        set r [expr {$d2 * ($k * $k - 20 / 3.0) + $d3 * ($k ** 3 - 11.8 * $k)}]
        lappend xs [expr {$k * 25e-15}]
        lappend ys [expr {2.1e-3 + $slope * $k * 25e-15 + $r}]
        set worst [expr {max($worst, abs($r))}]
    }
    list $xs $ys [expr {100 * $worst / abs($slope * 100e-15)}]
}

test inl_pct-known {the worst point at the top end} -body {
    lassign [inl_case 50e-6 20e-6] xs ys want
    list [near [rocap::inl_pct $xs $ys] $want 1e-9] [near $want [expr {100 * 0.80266667e-3 / 0.116}] 1e-6]
} -result {ok ok}

test inl_pct-other-end {the worst point at the bottom end, the first in the list} -body {
    lassign [inl_case 50e-6 -20e-6] xs ys want
    list [near [rocap::inl_pct $xs $ys] $want 1e-9] [near $want [expr {100 * 0.80266667e-3 / 0.116}] 1e-6]
} -result {ok ok}

test inl_pct-order {the order of the points does not matter} -body {
    lassign [inl_case 50e-6 20e-6] xs ys want
    near [rocap::inl_pct [lreverse $xs] [lreverse $ys]] $want 1e-9
} -result ok

test inl_pct-negative {a worst point below the line counts by its size} -body {
    lassign [inl_case -50e-6 0] xs ys want
    list [near [rocap::inl_pct $xs $ys] $want 1e-9] [near $want [expr {100 * 50e-6 * 28 / 3 / 0.116}] 1e-9]
} -result {ok ok}

test inl_pct-falling {a falling line has the same nonlinearity} -body {
    lassign [inl_case 50e-6 20e-6 -1.16e12] xs ys want
    near [rocap::inl_pct $xs $ys] $want 1e-9
} -result ok

test inl_pct-straight {points on a line read 0} -body {
    lassign [inl_case 0 0] xs ys
    near [rocap::inl_pct $xs $ys] 0 1e-9
} -result ok

test inl_pct-few {fewer than 9 points fail} -body {
    lassign [inl_case 50e-6 20e-6] xs ys
    rocap::inl_pct [lrange $xs 1 end] [lrange $ys 1 end]
} -returnCodes error -match glob -result {*8 points, fewer than 9}

test inl_pct-lengths {unequal lists fail} -body {
    lassign [inl_case 50e-6 20e-6] xs ys
    rocap::inl_pct $xs [lrange $ys 1 end]
} -returnCodes error -match glob -result {*9 x values against 8 y values}

test inl_pct-one-x {equal x values fail} -body {
    rocap::inl_pct [lrepeat 9 1e-13] {1 2 3 4 5 6 7 8 9}
} -returnCodes error -match glob -result {*all x values are equal}

# ------------------------------------------------------------------------ crossing

# ramp.dat's p: 0 to 1.2 V from 10 to 11 us, down from 30 to 31 us, up from 40 to 41 us.

test crossing-first {the first crossing, either way} -body {
    near [rocap::crossing [data ramp.dat] p 0.3] 10.25e-6 1e-15
} -result ok

test crossing-level {interpolated at the level, not the middle} -body {
    near [rocap::crossing [data ramp.dat] p 0.9 -rising] 10.75e-6 1e-15
} -result ok

test crossing-falling {the first falling edge} -body {
    near [rocap::crossing [data ramp.dat] p 0.3 -falling] 30.75e-6 1e-15
} -result ok

test crossing-after {the first crossing after a time, either way} -body {
    near [rocap::crossing [data ramp.dat] p 0.3 -after 20e-6] 30.75e-6 1e-15
} -result ok

test crossing-after-rising {the first rising edge after a time} -body {
    near [rocap::crossing [data ramp.dat] p 0.3 -after 20e-6 -rising] 40.25e-6 1e-15
} -result ok

test crossing-after-inside {a crossing that starts before -after and ends after it} -body {
    list [near [rocap::crossing [data ramp.dat] p 0.9 -after 10.5e-6] 10.75e-6 1e-15] \
        [near [rocap::crossing [data ramp.dat] p 0.3 -after 10.5e-6] 30.75e-6 1e-15]
} -result {ok ok}

test crossing-none {no crossing fails} -body {
    rocap::crossing [data ramp.dat] p 2.0
} -returnCodes error -match glob -result {*never crosses 2.0*}

test crossing-none-after {no falling edge after the last one fails} -body {
    rocap::crossing [data ramp.dat] p 0.6 -after 35e-6 -falling
} -returnCodes error -match glob -result {*never crosses 0.6 (falling) after*}

# ------------------------------------------------------------------------ periods

test periods-whole {14 whole periods} -body {
    rocap::periods 20.005e-6 160.005e-6 1e-5
} -result 14

test periods-started {a started period counts} -body {
    rocap::periods 20.005e-6 163.005e-6 1e-5
} -result 15

test periods-small {a part of one period is one; none is none} -body {
    list [rocap::periods 0 1e-6 1e-5] [rocap::periods 1e-6 1e-6 1e-5]
} -result {1 0}

test periods-backwards {done before release fails} -body {
    rocap::periods 160e-6 20e-6 1e-5
} -returnCodes error -match glob -result {*comes before release*}

test periods-zero {a zero period fails} -body {
    rocap::periods 0 1e-5 0
} -returnCodes error -match glob -result {*PERIOD must be positive}

# ------------------------------------------------------------------------ post.tcl

# Gain cases: 0, +100f, -100f of eight periods each (or -100f, +100f, 0), 20 mV tails over
# two periods, ripple; Vp 0.6 V, Cf 4.12 pF.
set mv4 [expr {1e3 * $g4}]

test post-gain {gain: +1.2 % and -0.7 %} -body {
    check_post [post gain tests/cases/gain] [dict create err_pos_pct 1.2 err_neg_pct -0.7 \
        vzero_mv 3.7 vpos_mv [expr {3.7 + 1.012 * $mv4}] vneg_mv [expr {3.7 - 0.993 * $mv4}]] 1e-5
} -result ok

test post-gain-order {gain: steps in another order, errors the other way} -body {
    check_post [post gain tests/cases/gain_order] [dict create err_pos_pct -2.1 err_neg_pct 0.9 \
        vzero_mv -1.6 vpos_mv [expr {-1.6 + 0.979 * $mv4}] vneg_mv [expr {-1.6 - 1.009 * $mv4}]] 1e-5
} -result ok

test post-gain-swapped {gain: a swapped sign reads about -200 %} -body {
    set r [post gain tests/cases/gain_swap]
    set f [figures [lindex $r 1]]
    list [check_post $r [dict create err_pos_pct -201.2 err_neg_pct -199.3 vzero_mv 3.7 \
        vpos_mv [expr {3.7 - 1.012 * $mv4}] vneg_mv [expr {3.7 + 0.993 * $mv4}]] 1e-5] \
        [outside3 [dict get $f err_pos_pct]] [outside3 [dict get $f err_neg_pct]]
} -result {ok ok ok}

test post-gain-double {gain: a gain twice too large reads about +100 %} -body {
    set r [post gain tests/cases/gain_x2]
    set f [figures [lindex $r 1]]
    list [check_post $r [dict create err_pos_pct 102.4 err_neg_pct 98.6 vzero_mv 3.7 \
        vpos_mv [expr {3.7 + 2.024 * $mv4}] vneg_mv [expr {3.7 - 1.986 * $mv4}]] 1e-5] \
        [outside3 [dict get $f err_pos_pct]] [outside3 [dict get $f err_neg_pct]]
} -result {ok ok ok}

test post-gain-settle {gain: a zero level from power-up read after settle_periods, the steps after skip_periods} -body {
    check_post [post gain tests/cases/gain_settle] [dict create err_pos_pct 1.2 err_neg_pct -0.7 \
        vzero_mv 3.7 vpos_mv [expr {3.7 + 1.012 * $mv4}] vneg_mv [expr {3.7 - 0.993 * $mv4}]] 1e-5
} -result ok

test post-gain-unsettled {gain: with settle_periods = 3 the power-up tail enters the zero level (+3.47 mV)} -body {
    set r [post gain tests/cases/gain_unsettled]
    set f [figures [lindex $r 1]]
    # the mean of a 20 mV tail falling to 0 over 8 periods, over periods 3..12: 20 * 1.5625 / 9 mV
    list [lindex $r 0] [expr {abs([dict get $f vzero_mv] - 3.7 - 20.0 * 1.5625 / 9) < 1e-4}] \
        [expr {abs([dict get $f err_pos_pct] - 1.2) > 1.0}]
} -result {0 1 1}

# Linearity cases: dcs held at -100 fF from t = 0, the first level from 11.7 periods, nine levels
# of 25 fF up to +100 fF and a tenth back at -100 fF, 10 periods each, skip_periods = 7; a line
# 0.4 % low with the residue of inl_case 50e-6 +-20e-6; Vp 0.6 V, Cf 1.03 pF.
set fs1 [expr {2 * 0.6 / 1.03e-12 * 0.996 * 100e-15}]

test post-linearity {linearity: settled, worst point at +100 fF, the return 0.05 mV low} -body {
    check_post [post linearity tests/cases/linearity] \
        [dict create inl_pct [expr {100 * 0.80266667e-3 / $fs1}] gain_err_pct -0.4 \
            repeat_pct [expr {-100 * 0.05e-3 / $fs1}]] 1e-5
} -result ok

test post-linearity-rev {linearity: settled, worst point at -100 fF, the return 0.08 mV high} -body {
    check_post [post linearity tests/cases/linearity_rev] \
        [dict create inl_pct [expr {100 * 0.80266667e-3 / $fs1}] gain_err_pct -0.4 \
            repeat_pct [expr {100 * 0.08e-3 / $fs1}]] 1e-5
} -result ok

test post-linearity-unsettled {linearity: a first level read 0.4 mV off (-0.345 % FS) fails, no inl_pct} -body {
    check_fail [post linearity tests/cases/linearity_drift] \
        {*repeat_pct = -0.34* (|limit| 0.1 % FS)*not settled, so no inl_pct*}
} -result ok

test post-linearity-no-return {linearity: nine levels without the return fail} -body {
    check_fail [post linearity tests/cases/linearity_nine] {*9 dcs segments*ten levels*}
} -result ok

test post-linearity-wrong-return {linearity: a tenth level at another dcs fails} -body {
    set text [slurp $cases/linearity/linearity.dat]
    # the tenth level is the only -1e-13 after the +1e-13 level
    set at [string last " 1.00000000e-13" $text]
    set text [string cat [string range $text 0 $at] \
        [string map {-1.00000000e-13 -1.25000000e-13} [string range $text $at+1 end]]]
    set dir [folder wrongret [list linearity.dat $text run.log [slurp $cases/linearity/run.log]]]
    check_fail [post linearity $dir] {*tenth level of dcs is -1.25e-13 F, not the first level's -1e-13 F*}
} -result ok

test post-offset {offset: -2.35 mV after a 40 mV power-up tail} -body {
    check_post [post offset tests/cases/offset] [dict create vout_mv -2.35] 1e-5
} -result ok

test post-offset-steps {offset: a dcs that steps fails} -body {
    set dir [folder offset_steps [list offset.dat [slurp $cases/gain/gain.dat] \
        run.log [slurp $cases/gain/run.log]]]
    check_fail [post offset $dir] {*3 dcs segments*}
} -result ok

# Calibration cases: rstn released at 20.005 us after a reset pulse, done (high at power-up)
# rising 14 or 14.3 periods later.

test post-cal {cal: 14 periods, 4.1 mV} -body {
    check_post [post cal tests/cases/cal] [dict create periods 14 residual_mv 4.1] 1e-5
} -result ok

test post-cal-late {cal: 14.3 periods count 15, -7.3 mV} -body {
    check_post [post cal tests/cases/cal_late] [dict create periods 15 residual_mv -7.3] 1e-5
} -result ok

test post-cal-short {cal: fewer than 2 whole periods after done + 3 fails} -body {
    check_fail [post cal tests/cases/cal_short] {*1 whole period(s) after done + 3 periods*2 needed*}
} -result ok

test post-cal-no-vdd {cal: no SIGNOFF_VDD fails} -body {
    check_fail [post cal tests/cases/cal {SIGNOFF_VDD {}}] {*SIGNOFF_VDD is not set*}
} -result ok

test post-main {main: 14 periods; +0.25 % over the span; a +100 fF step before the reset is left out} -body {
    set mv1 [expr {1e3 * $g1}]
    check_post [post main tests/cases/main] [dict create periods 14 err_pct 0.25 \
        vpos_mv [expr {2.2 + 1.012 * $mv1}] vneg_mv [expr {2.2 - 0.993 * $mv1}]] 1e-5
} -result ok

test post-main-cf2 {main: the levels after tcf against cf2_eff: +0.5 % at 2.06 pF, the first pair as before} -body {
    set mv1 [expr {1e3 * $g1}]
    set mv2 [expr {1e3 * 2 * 1e-13 * 0.6 / 2.06e-12}]
    check_post [post main tests/cases/main_cf2] [dict create periods 14 err_pct 0.25 \
        vpos_mv [expr {2.2 + 1.012 * $mv1}] vneg_mv [expr {2.2 - 0.993 * $mv1}] \
        err_cf2_pct 0.5 vpos_cf2_mv [expr {2.2 + 1.02 * $mv2}] vneg_cf2_mv [expr {2.2 - 0.99 * $mv2}]] 1e-5
} -result ok

test post-main-cf2-early {main: a tcf before done fails} -body {
    check_fail [post main tests/cases/main_cf2_early] {*tcf must follow done*}
} -result ok

test post-missing-data {a run folder without its data file fails} -body {
    check_fail [post gain tests/cases/nodata] {*no data file tests/cases/nodata/gain.dat*}
} -result ok

test post-missing-log {a run folder without its log fails} -body {
    set dir [folder nolog [list gain.dat [slurp $cases/gain/gain.dat]]]
    check_fail [post gain $dir] {*no log*run.log*}
} -result ok

test post-missing-folder {a run folder that does not exist fails} -body {
    check_fail [post gain tests/cases/none] {*no log*}
} -result ok

test post-no-dir {no SIGNOFF_DIR fails} -body {
    check_fail [post gain {} {SIGNOFF_DIR {}}] {*SIGNOFF_DIR is not set*}
} -result ok

test post-no-fclk {no SIGNOFF_FCLK fails} -body {
    check_fail [post gain tests/cases/gain {SIGNOFF_FCLK {}}] {*SIGNOFF_FCLK is not set*}
} -result ok

test post-garbled-fclk {a garbled SIGNOFF_FCLK fails} -body {
    check_fail [post gain tests/cases/gain {SIGNOFF_FCLK 100k}] {*SIGNOFF_FCLK: "100k" is not a number*}
} -result ok

test post-no-cf {a log without cf_eff fails} -body {
    set dir [folder nocf [list gain.dat [slurp $cases/gain/gain.dat] run.log "vp = 0.6\n"]]
    check_fail [post gain $dir] {*prints no "cf_eff = number"*}
} -result ok

test post-cut-short {a run cut short before the log's tstop fails} -body {
    set dir [folder cut [list gain.dat [slurp $cases/gain/gain.dat] \
        run.log "cf_eff = 4.12e-12\nvp = 0.6\ntstop = 3e-4\n"]]
    check_fail [post gain $dir] {*the run was cut short*}
} -result ok

test post-truncated {a data file whose last row is cut mid-way fails} -body {
    set text [slurp $cases/gain/gain.dat]
    set dir [folder trunc [list gain.dat [string range $text 0 end-20] \
        run.log [slurp $cases/gain/run.log]]]
    check_fail [post gain $dir] {*fields, not 3 (truncated?)*}
} -result ok

test post-cut-number {a data file whose last number is cut to a shorter one that parses fails} -body {
    set text [slurp $cases/gain/gain.dat]
    set dir [folder cutnum [list gain.dat [string range $text 0 end-5] \
        run.log [slurp $cases/gain/run.log]]]
    check_fail [post gain $dir] {*is not in wrdata's format*}
} -result ok

test post-no-newline {a data file without its final newline fails} -body {
    set text [slurp $cases/gain/gain.dat]
    set dir [folder nonl [list gain.dat [string range $text 0 end-1] \
        run.log [slurp $cases/gain/run.log]]]
    check_fail [post gain $dir] {*does not end with a newline*}
} -result ok

test post-garbled {a garbled number in the data fails} -body {
    set text [slurp $cases/gain/gain.dat]
    set dir [folder garbled [list gain.dat [string map {2.85843740e-02 2.858437a0e-02} $text] \
        run.log [slurp $cases/gain/run.log]]]
    check_fail [post gain $dir] {*not a number (2.858437a0e-02)*}
} -result ok

test post-failed-run {a log that reports an aborted simulation fails} -body {
    set dir [folder aborted [list gain.dat [slurp $cases/gain/gain.dat] \
        run.log "[slurp $cases/gain/run.log]doAnalyses: TRAN:  Timestep too small; time = 1.2e-05\n"]]
    check_fail [post gain $dir] {*reports a failed run*}
} -result ok

test post-missing-level {gain: a missing -100 fF step fails} -body {
    set dir [folder nolevel [list gain.dat [string map {-1.00000000e-13 -2.00000000e-13} \
        [slurp $cases/gain/gain.dat]] run.log [slurp $cases/gain/run.log]]]
    check_fail [post gain $dir] {*no dcs segment at -1e-13 F*}
} -result ok

test post-unknown-bench {an unknown bench fails} -body {
    check_fail [post noise tests/cases/gain] {*unknown bench "noise"*}
} -result ok

test post-usage {no bench fails} -body {
    lindex [post {} tests/cases/gain] 0
} -result 2

cleanupTests
