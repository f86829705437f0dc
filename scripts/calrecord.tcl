#!/usr/bin/env tclsh
# calrecord.tcl -- the record of the calibration bench at one reltol or at two, from signoff's run
# folders (make cal-sweep, two: runs/cal_sweep.txt; make mc-cal, one: runs/mc_cal.txt).
#
#   tclsh scripts/calrecord.tcl -out FILE -title TEXT -command TEXT [-command TEXT ...]
#       -commit HASH -tree FILE -started TEXT -corners C[,C] -mis LIST -fclk F -rtols A[,B]
#       [-samples N] [-threshold MV] [-status N] DIR
#
# DIR is the --out folder of `signoff sim signoff/rocap.toml cal ...`: one run folder a case and
# tolerance under DIR/spec/cal/, named after the run's point (slow_fclk_100000.0_mis_230f_rtol_0.001,
# and _sample_N for a mismatch sample). Each folder holds run.sp (the deck as run, with signoff's
# .param lines), cells.spice, run.log (ngspice) and, for a run that ngspice finished, post.log
# (scripts/post.tcl cal: `periods = N`, `residual_mv = X`, or its reason for giving none).
#
# The cases expected: every corner of -corners and C1 - C2 of -mis (SPICE numbers, 230f), at the
# clock -fclk, at each tolerance of -rtols (the first the bench's own, tb/cal.sp's rtol; a second,
# when given, the comparison), and with -samples N the nominal and samples 1..N. Each run is read as
#   completed   post.log gives periods and residual_mv
#   stopped     run.log holds an ngspice stop ("Timestep too small", an error line); the stop's
#               message, simulated time and node (where the log names one) are recorded
#   failed      post.log gives post.tcl's reason for no figures (post cal: ...)
# With two tolerances, a case moves when its two residuals differ by more than -threshold mV
# (0.1), or its two periods differ. A pair whose decks differ other than in rtol (the tree changed
# between the two runs, or the samples are not the same) is named too. With one tolerance, every
# run is at the bench's own, so there is no pair to compare: the record gives each case's periods,
# residual and state, and the header says so. None of these fail the record: they are its content.
#
# The record is not written, and the script exits 1 with the reason on stderr, when any input
# cannot be read: a missing folder of an expected case, a run folder that no case expects, a
# missing run.sp, cells.spice or run.log, a run that ngspice finished with no post.log, a post.log
# with any other line or no figure, a completed run whose log does not print run_reltol, or prints
# another tolerance than its deck's rtol (the parameter did not reach ngspice). The record goes to
# FILE.tmp first and replaces FILE only once written whole, so a failure leaves FILE as it was.
#
# -tree is a file of `git status --porcelain` taken when the runs started; -status, signoff's exit
# status, is printed in the header.

package require Tcl 8.6

namespace eval calrecord {
    variable threshold 0.1
}

# A SPICE number (230f, -3.1e-13, 100e3, 1meg) as a double, or an error.
proc calrecord::number {text} {
    set t [string trim $text]
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} \
            $t - mant scale]} {
        error "\"$text\" is not a number"
    }
    set factor [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} \
        [string tolower $scale]]
    return [expr {double($mant) * $factor}]
}

proc calrecord::slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc calrecord::same {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}]
}

# C1 - C2 in fF as the record prints it: -310, 0, +90.
proc calrecord::ff {farads} {
    set v [expr {round($farads * 1e15 * 1000) / 1000.0}]
    if {$v == 0} {return 0}
    set s [format %+.3f $v]
    regsub {\.?0+$} $s {} s
    return $s
}

# A tolerance as the record prints it: 1e-3, 1e-4.
proc calrecord::tol {value} {
    set e [expr {int(floor(log10($value) + 1e-9))}]
    set m [expr {$value / pow(10, $e)}]
    if {abs($m - round($m)) < 1e-9} {
        set m [expr {int(round($m))}]
        if {$m == 1} {return "1e$e"}
        return "${m}e$e"
    }
    return [format %g $value]
}

# The last `.param NAME=VALUE` line of a deck (signoff appends the run's point after the deck),
# or "" when there is none.
proc calrecord::deck_param {deck name} {
    set found ""
    foreach line [split $deck \n] {
        if {[regexp -nocase "^\\s*\\.param\\s+${name}\\s*=\\s*(\\S+)\\s*\$" $line - value]} {
            set found $value
        }
    }
    return $found
}

# Where a time falls against the clock of the benches (tb/env.spice: CLK falls at k*tp and rises
# at (k + 1/2)*tp, held high through the first period: the supply ramp and the bias start-up).
proc calrecord::clock_place {t fclk} {
    set tp [expr {1.0 / $fclk}]
    set k [expr {int(floor($t / $tp + 1e-9))}]
    if {$k < 1} {return "in the first clock period, before CLK starts: the supply's ramp and the bias's start-up"}
    set fell [expr {$k * $tp}]
    set rose [expr {($k + 0.5) * $tp}]
    if {$t >= $rose} {
        return [format "%.0f ns after CLK rose at %.3f us" [expr {($t - $rose) * 1e9}] [expr {$rose * 1e6}]]
    }
    return [format "%.0f ns after CLK fell at %.3f us" [expr {($t - $fell) * 1e9}] [expr {$fell * 1e6}]]
}

# The stop of a run from its ngspice log, or "" when the log holds none. The error lines are
# those that signoff counts as voiding a run.
proc calrecord::stop_of {log fclk} {
    if {[regexp -line {Timestep too small;\s*time\s*=\s*([^,\s]+),\s*timestep\s*=\s*([^:\s]+)(?::\s*(.*))?$} \
            $log line t step trouble]} {
        set msg "Timestep too small"
        if {![catch {number $t} secs]} {
            append msg [format " at %.6g us (%s)" [expr {$secs * 1e6}] [clock_place $secs $fclk]]
        } else {
            append msg " at time = $t"
        }
        append msg ", timestep $step"
        set trouble [string trim $trouble]
        if {[regexp {^trouble with node\s+"?([^"]+)"?$} $trouble - node]} {
            append msg ", node $node"
        } elseif {$trouble ne ""} {
            # a device (trouble with ...), or no culprit at all: "cause unrecorded."
            append msg ", $trouble"
        }
        return $msg
    }
    set pattern {^\s*((Error|ERROR|Fatal|FATAL)\y(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small}
    foreach line [split $log \n] {
        if {[regexp $pattern $line]} {
            return "ngspice: [string range [string trim $line] 0 199]"
        }
    }
    return ""
}

# The figures of post.log: a dict with periods and residual_mv, or {failed MESSAGE} for
# post.tcl's reason for giving none. Anything else is an error.
proc calrecord::post_figures {path} {
    if {![file isfile $path]} {error "no post.log"}
    set text [string trim [slurp $path]]
    if {$text eq ""} {error "$path is empty"}
    if {[regexp {^post cal: (.*)$} $text - why] && ![regexp -line {^\s*\w+\s*=\s*\S} $text]} {
        return [dict create failed "post: [string map {\n { }} $why]"]
    }
    set figures {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(periods|residual_mv)\s*=\s*(\S+)\s*$} $line - name value]} {
            error "$path: line not understood: \"[string trim $line]\""
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$path: $name = $value is not a number"
        }
        if {[dict exists $figures $name]} {error "$path: $name given twice"}
        dict set figures $name $value
    }
    foreach name {periods residual_mv} {
        if {![dict exists $figures $name]} {error "$path: no $name"}
    }
    set p [dict get $figures periods]
    if {$p != int($p) || $p < 0} {error "$path: periods = $p is not a whole number"}
    dict set figures periods [expr {int($p)}]
    return $figures
}

# One run folder: a dict with corner, sample (0 for the nominal), mis (F), rtol, fclk, status
# (completed, stopped, failed), periods, residual (mV), rows (data rows, or -), stop (message),
# deck (run.sp without its rtol lines, and cells.spice: the pair's decks must match).
proc calrecord::read_run {dir corners} {
    set name [file tail $dir]
    set corner ""
    foreach c $corners {
        if {$name eq $c || [string match "${c}_*" $name]} {set corner $c}
    }
    if {$corner eq ""} {error "$dir: a run folder of no corner of [join $corners {, }]"}
    set sample 0
    regexp {_sample_([0-9]+)$} $name - sample
    foreach file {run.sp cells.spice run.log} {
        if {![file isfile [file join $dir $file]]} {error "$dir: no $file"}
    }
    set deck [slurp [file join $dir run.sp]]
    set run [dict create name $name corner $corner sample [scan $sample %d] periods - residual - rows - stop ""]
    foreach p {mis rtol fclk} {
        set v [deck_param $deck $p]
        if {$v eq ""} {error "$dir/run.sp: no .param $p line (signoff writes the run's point there)"}
        if {[catch {number $v} x]} {error "$dir/run.sp: .param $p=$v: $x"}
        dict set run $p $x
    }
    if {[dict get $run fclk] <= 0 || [dict get $run rtol] <= 0} {error "$dir/run.sp: fclk and rtol must be positive"}
    set kept {}
    foreach line [split $deck \n] {
        if {![regexp -nocase {^\s*\.param\s+rtol\s*=} $line]} {lappend kept $line}
    }
    set cells [slurp [file join $dir cells.spice]]
    dict set run deck "[join $kept \n]\n$cells"
    set common [lsearch -all -inline -not -regexp -nocase $kept {^\s*\.param\s+mis\s*=}]
    dict set run common "[join $common \n]\n$cells"
    set log [slurp [file join $dir run.log]]
    regexp -line {No\. of Data Rows\s*:\s*([0-9]+)} $log - rows
    if {[info exists rows]} {dict set run rows $rows}
    set stop [stop_of $log [dict get $run fclk]]
    if {$stop ne ""} {
        dict set run status stopped
        dict set run stop $stop
        return $run
    }
    if {![file isfile [file join $dir post.log]]} {
        error "$dir: no post.log, and run.log holds no ngspice stop (a time-out, or a fault that signoff found: see its output)"
    }
    set f [post_figures [file join $dir post.log]]
    if {[dict exists $f failed]} {
        dict set run status failed
        dict set run stop [dict get $f failed]
        return $run
    }
    # the tolerance that ran: the deck prints it as run_reltol, from the same parameter rtol
    if {![regexp -line {^\s*run_reltol\s*=\s*(\S+)} $log - ran]} {
        error "$dir/run.log: no run_reltol line, so the tolerance that ran is not known"
    }
    if {[catch {number $ran} ranv] || ![same $ranv [dict get $run rtol]]} {
        error "$dir/run.log: run_reltol = $ran, but the deck's rtol is [dict get $run rtol]"
    }
    dict set run status completed
    dict set run periods [dict get $f periods]
    dict set run residual [dict get $f residual_mv]
    return $run
}

# Every run under DIR/spec/cal, checked against the cases expected. Returns a list of cases,
# each a dict: corner, mis, sample, and a (the run at the first tolerance) and, with two
# tolerances, b (the run at the second).
proc calrecord::collect {dir opts} {
    set corners [dict get $opts corners]
    set rtols [dict get $opts rtols]
    set labels [lrange {a b} 0 [llength $rtols]-1]
    set fclk [dict get $opts fclk]
    set base [file join $dir spec cal]
    if {![file isdirectory $base]} {error "no run folders: $base is not a folder"}
    set runs {}
    foreach folder [lsort [glob -nocomplain -types d -directory $base *]] {
        set run [read_run $folder $corners]
        if {![same [dict get $run fclk] $fclk]} {
            error "$folder: fclk [dict get $run fclk] Hz, not the $fclk Hz asked for"
        }
        set which ""
        foreach t $rtols label $labels {
            if {[same [dict get $run rtol] $t]} {set which $label}
        }
        if {$which eq "" && [llength $rtols] == 1} {
            error "$folder: rtol [dict get $run rtol] is not the [tol [lindex $rtols 0]] asked for"
        }
        if {$which eq ""} {error "$folder: rtol [dict get $run rtol] is neither of [join $rtols {, }]"}
        set key [list [dict get $run corner] [ff [dict get $run mis]] [dict get $run sample] $which]
        if {[dict exists $runs $key]} {error "$folder: a second run of the case [lrange $key 0 2] at rtol [dict get $run rtol]"}
        dict set runs $key $run
    }
    set cases {}
    set samples [expr {[dict get $opts samples] > 0 ? [dict get $opts samples] : 0}]
    foreach corner $corners {
        foreach mis [dict get $opts mis] {
            for {set s 0} {$s <= $samples} {incr s} {
                set case [dict create corner $corner mis $mis sample $s]
                foreach label $labels t $rtols {
                    set key [list $corner [ff $mis] $s $label]
                    if {![dict exists $runs $key]} {
                        error "no run folder in $base for $corner, C1 - C2 = [ff $mis] fF[expr {$s ? ", sample $s" : ""}], rtol [tol $t]"
                    }
                    dict set case $label [dict get $runs $key]
                    dict unset runs $key
                }
                lappend cases $case
            }
        }
    }
    if {[dict size $runs]} {
        error "run folders of no case asked for: [join [lmap r [dict values $runs] {dict get $r name}] {, }]"
    }
    return $cases
}

# A case's difference a - b (mV), or "" when either run gave no residual.
proc calrecord::diff {case} {
    set a [dict get $case a]
    set b [dict get $case b]
    if {[dict get $a status] ne "completed" || [dict get $b status] ne "completed"} {return ""}
    return [expr {[dict get $a residual] - [dict get $b residual]}]
}

proc calrecord::label {case} {
    set s "[dict get $case corner] [ff [dict get $case mis]] fF"
    if {[dict get $case sample]} {append s ", sample [dict get $case sample]"}
    return $s
}

proc calrecord::mv {value} {
    if {$value eq "-" || $value eq ""} {return -}
    return [format %.4f $value]
}

proc calrecord::state {run} {
    if {[dict get $run status] eq "completed"} {return completed}
    return "[dict get $run status]: [dict get $run stop]"
}

# mean, sigma (n - 1), min, max of a list of at least two numbers.
proc calrecord::stats {xs} {
    set n [llength $xs]
    set mean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs {set ss [expr {$ss + ($x - $mean) ** 2}]}
    set sigma [expr {sqrt($ss / ($n - 1))}]
    return [list $mean $sigma [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# How many decks the nominal runs of each corner simulated, beyond rtol and mis: one, unless the
# tree changed while signoff read it.
proc calrecord::deck_versions {cases} {
    set seen [dict create]
    foreach case $cases {
        if {[dict get $case sample]} continue
        foreach label {a b} {
            if {![dict exists $case $label]} continue
            dict set seen [dict get $case corner] [dict get $case $label common] 1
        }
    }
    set words {}
    set one 1
    dict for {corner decks} $seen {
        lappend words "$corner [dict size $decks]"
        if {[dict size $decks] != 1} {set one 0}
    }
    if {$one} {return "Every nominal run of a corner simulated the same deck but for rtol and mis."}
    return "DECKS VARY: the nominal runs simulated more than one deck a corner beyond rtol and mis\
        (corner and decks: [join $words {, }]): the tree changed while signoff read it."
}

# The record's first two lines: what wrote it, and the bench and cases it holds, ending in
# TOLERANCES, the words that name the tolerance(s) of its runs.
proc calrecord::head {opts tolerances} {
    set samples [dict get $opts samples]
    return [list \
        "# [dict get $opts out]: written by scripts/calrecord.tcl ([dict get $opts title]) from the run folders of\
        the command(s) below; rerun the target, do not edit this file" \
        "# The calibration bench tb/cal.sp (whole IP: power-up, reset, search at Cf = 1 pF, residual at Cf = 4 pF;\
        scripts/post.tcl cal) at [join [dict get $opts corners] { and }], [format %g [expr {[dict get $opts fclk] / 1e3}]] kHz,\
        C1 - C2 = [join [lmap m [dict get $opts mis] {ff $m}] {, }] fF[expr {$samples ? ", the nominal and $samples fixed-seed mismatch samples" : ""}],\
        $tolerances"]
}

# The record's text. OPTS: the header's words (title, commands, commit, tree, started, status,
# out) and the cases' settings (corners, mis, fclk, rtols, samples, threshold).
proc calrecord::record {cases opts} {
    if {[llength [dict get $opts rtols]] == 1} {return [record_one $cases $opts]}
    lassign [dict get $opts rtols] ta tb
    set A [tol $ta]
    set B [tol $tb]
    set limit [dict get $opts threshold]
    set samples [dict get $opts samples]
    set L [head $opts "each at reltol $A (the bench's own) and at $B (the comparison)."]
    foreach c [dict get $opts commands] {lappend L "# command: $c"}
    lappend L "# commit [dict get $opts commit]; tree when the runs started: [dict get $opts tree]"
    lappend L "# runs started [dict get $opts started] UTC, record written [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC;\
        signoff's exit status [dict get $opts status]"
    lappend L "# Columns: periods (release of RST_N to DONE) and residual_mv (mean of BOP - BON from DONE + 4 periods to the end)\
        at $A and at $B; diff_mv = residual at $A - residual at $B; rows: ngspice's data rows (time points kept) of each run;\
        the state of each run (completed, or ngspice's stop with its simulated time and node, or post.tcl's reason)."
    lappend L "# A case moves when |diff_mv| > $limit mV or its periods differ; each is named on a line of its own below the table."
    lappend L "# Decks as run: [file join [dict get $opts dir] spec cal RUN] (run.sp: the bench and its includes as signoff read them\
        when it started; cells.spice). [deck_versions $cases]"
    lappend L ""
    set head [format "%-7s %8s %7s %7s %7s %11s %11s %9s %13s  %s" corner C1-C2/fF sample per_$A per_$B \
        res_$A res_$B diff_mv rows_$A/$B "state at $A | at $B"]
    if {!$samples} {
        set head [format "%-7s %8s %7s %7s %11s %11s %9s %13s  %s" corner C1-C2/fF per_$A per_$B \
            res_$A res_$B diff_mv rows_$A/$B "state at $A | at $B"]
    }
    lappend L $head
    set moved {}
    set failures {}
    set nrun 0
    set count [dict create completed 0 stopped 0 failed 0]
    set counta [dict create completed 0 stopped 0 failed 0]
    set largest {}
    set periods {}
    set decks {}
    foreach case $cases {
        set a [dict get $case a]
        set b [dict get $case b]
        set d [diff $case]
        set cols [list [dict get $case corner] [ff [dict get $case mis]]]
        if {$samples} {
            lappend cols [if {[dict get $case sample]} {dict get $case sample} {list nominal}]
        }
        lappend cols [dict get $a periods] [dict get $b periods] [mv [dict get $a residual]] \
            [mv [dict get $b residual]] [if {$d eq ""} {list -} {format %+.4f $d}] \
            "[dict get $a rows]/[dict get $b rows]" "[state $a] | [state $b]"
        if {$samples} {
            lappend L [format "%-7s %8s %7s %7s %7s %11s %11s %9s %13s  %s" {*}$cols]
        } else {
            lappend L [format "%-7s %8s %7s %7s %11s %11s %9s %13s  %s" {*}$cols]
        }
        foreach run [list $a $b] t [list $A $B] {
            incr nrun
            dict incr count [dict get $run status]
            if {$t eq $A} {dict incr counta [dict get $run status]}
            if {[dict get $run status] ne "completed"} {
                lappend failures "[dict get $run status] at $t: [label $case]: [dict get $run stop] (build folder [dict get $run name])"
            } else {
                dict incr periods [dict get $run periods]
            }
        }
        if {$d ne ""} {
            if {$largest eq "" || abs($d) > abs([lindex $largest 0])} {set largest [list $d [label $case]]}
            set why {}
            if {abs($d) > $limit} {lappend why [format "residual %.4f mV at %s, %.4f mV at %s (diff %+.4f mV)" \
                [dict get $a residual] $A [dict get $b residual] $B $d]}
            if {[dict get $a periods] != [dict get $b periods]} {
                lappend why "periods [dict get $a periods] at $A, [dict get $b periods] at $B"
            }
            if {[llength $why]} {lappend moved "moved: [label $case]: [join $why {; }]"}
        }
        if {[dict get $a deck] ne [dict get $b deck]} {
            lappend decks "decks differ: [label $case]: the runs at $A and $B simulated decks that differ other than in rtol (run.sp, cells.spice)"
        }
    }
    lappend L ""
    if {[llength $moved]} {
        lappend L {*}$moved
    } else {
        lappend L "moved: none (no case with both runs completed differs by more than $limit mV or in periods)"
    }
    if {[llength $failures]} {
        lappend L {*}$failures
    } else {
        lappend L "stopped or failed: none"
    }
    lappend L {*}$decks
    if {$samples} {
        foreach label {a b} t [list $A $B] {
            set xs {}
            foreach case $cases {
                set run [dict get $case $label]
                if {[dict get $case sample] && [dict get $run status] eq "completed"} {lappend xs [dict get $run residual]}
            }
            set what [expr {$t eq $A ? "the shipping tolerance" : "the check"}]
            if {[llength $xs] < 2} {
                lappend L "statistics at $t ($what): [llength $xs] of $samples samples completed, too few for a sigma"
                continue
            }
            lassign [stats $xs] mean sigma lo hi
            lappend L [format "statistics at %s (%s), %d of %d samples completed: mean %+.4f mV, sigma %.4f mV (n - 1),\
                mean +- 3 sigma %+.4f..%+.4f mV, min %+.4f mV, max %+.4f mV" $t $what [llength $xs] $samples \
                $mean $sigma [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}] $lo $hi]
        }
    }
    set ncase [llength $cases]
    set s "summary: $ncase cases, $nrun runs: [dict get $count completed] completed, [dict get $count stopped] stopped,\
        [dict get $count failed] failed in post.tcl; at $A (the bench's own) [dict get $counta completed] of $ncase completed;\
        [llength $moved] case(s) moved"
    if {[llength $largest]} {append s [format "; largest |diff| %.4f mV (%s)" [expr {abs([lindex $largest 0])}] [lindex $largest 1]]}
    if {[dict size $periods]} {
        append s "; periods of completed runs: [join [lmap {p n} [lsort -stride 2 -integer -index 0 $periods] {set x "$p in $n runs"}] {, }]"
    }
    if {[llength $decks]} {append s "; [llength $decks] pair(s) with decks that differ"}
    lappend L $s
    return "[join $L \n]\n"
}

# The record at one tolerance, the bench's own: each case's periods, residual and state, every
# stop and failure on a line of its own, the statistics of the samples that completed. No
# comparison columns: every run is at the same tolerance, so none has a run to move against.
proc calrecord::record_one {cases opts} {
    set A [tol [lindex [dict get $opts rtols] 0]]
    set samples [dict get $opts samples]
    set L [head $opts "at reltol $A, the bench's own."]
    lappend L "# Every run is at the bench's own tolerance, $A, so no sample has a run at another tolerance to move against:\
        the record has no comparison columns (make cal-sweep's record, runs/cal_sweep.txt, sets the bench's tolerance beside 1e-3)."
    foreach c [dict get $opts commands] {lappend L "# command: $c"}
    lappend L "# commit [dict get $opts commit]; tree when the runs started: [dict get $opts tree]"
    lappend L "# runs started [dict get $opts started] UTC, record written [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC;\
        signoff's exit status [dict get $opts status]"
    lappend L "# Columns: periods (release of RST_N to DONE) and residual_mv (mean of BOP - BON from DONE + 4 periods to the end)\
        at $A; rows: ngspice's data rows (time points kept); the state of the run (completed, or ngspice's stop with its\
        simulated time and node, or post.tcl's reason)."
    lappend L "# Decks as run: [file join [dict get $opts dir] spec cal RUN] (run.sp: the bench and its includes as signoff read them\
        when it started; cells.spice). [deck_versions $cases]"
    lappend L ""
    set fmt [expr {$samples ? "%-7s %8s %7s %7s %11s %7s  %s" : "%-7s %8s %7s %11s %7s  %s"}]
    set head [list corner C1-C2/fF]
    if {$samples} {lappend head sample}
    lappend L [format $fmt {*}$head per_$A res_$A rows "state at $A"]
    set failures {}
    set count [dict create completed 0 stopped 0 failed 0]
    set periods {}
    foreach case $cases {
        set a [dict get $case a]
        set cols [list [dict get $case corner] [ff [dict get $case mis]]]
        if {$samples} {
            lappend cols [if {[dict get $case sample]} {dict get $case sample} {list nominal}]
        }
        lappend cols [dict get $a periods] [mv [dict get $a residual]] [dict get $a rows] [state $a]
        lappend L [format $fmt {*}$cols]
        dict incr count [dict get $a status]
        if {[dict get $a status] ne "completed"} {
            lappend failures "[dict get $a status] at $A: [label $case]: [dict get $a stop] (build folder [dict get $a name])"
        } else {
            dict incr periods [dict get $a periods]
        }
    }
    lappend L ""
    if {[llength $failures]} {
        lappend L {*}$failures
    } else {
        lappend L "stopped or failed: none"
    }
    if {$samples} {
        set xs {}
        foreach case $cases {
            set a [dict get $case a]
            if {[dict get $case sample] && [dict get $a status] eq "completed"} {lappend xs [dict get $a residual]}
        }
        if {[llength $xs] < 2} {
            lappend L "statistics at $A: [llength $xs] of $samples samples completed, too few for a sigma"
        } else {
            lassign [stats $xs] mean sigma lo hi
            lappend L [format "statistics at %s, %d of %d samples completed (the nominal not among them): mean %+.4f mV,\
                sigma %.4f mV (n - 1), mean +- 3 sigma %+.4f..%+.4f mV, min %+.4f mV, max %+.4f mV" $A [llength $xs] $samples \
                $mean $sigma [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}] $lo $hi]
        }
    }
    set n [llength $cases]
    set s "summary: $n cases, $n runs, all at $A (the bench's own): [dict get $count completed] completed,\
        [dict get $count stopped] stopped, [dict get $count failed] failed in post.tcl"
    if {[dict size $periods]} {
        append s "; periods of completed runs: [join [lmap {p k} [lsort -stride 2 -integer -index 0 $periods] {set x "$p in $k runs"}] {, }]"
    }
    lappend L $s
    return "[join $L \n]\n"
}

# The command line: reads every run, writes the record whole or not at all.
proc calrecord::main {argv} {
    variable threshold
    set opts [dict create commands {} threshold $threshold samples 0 status unknown tree unknown \
        commit unknown started unknown title {}]
    set dir ""
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -command {set argv [lassign $argv v]; dict lappend opts commands $v}
            -out - -title - -commit - -started - -status - -threshold - -samples - -fclk -
            -corners - -mis - -rtols - -tree {
                if {![llength $argv]} {error "$word needs a value"}
                set argv [lassign $argv v]
                dict set opts [string range $word 1 end] $v
            }
            default {
                if {[string match -* $word] || $dir ne ""} {error "unknown argument \"$word\""}
                set dir $word
            }
        }
    }
    foreach need {out corners mis fclk rtols} {
        if {![dict exists $opts $need]} {error "-$need is needed"}
    }
    if {$dir eq ""} {error "the run folder DIR is needed"}
    dict set opts corners [split [dict get $opts corners] ,]
    dict set opts mis [lmap m [split [dict get $opts mis] ,] {number $m}]
    dict set opts fclk [number [dict get $opts fclk]]
    dict set opts rtols [lmap t [split [dict get $opts rtols] ,] {number $t}]
    set rtols [dict get $opts rtols]
    if {[llength $rtols] ni {1 2}} {
        error "-rtols takes one tolerance (the bench's own) or two (the bench's own first, then the comparison)"
    }
    if {[llength $rtols] == 2 && [same {*}$rtols]} {error "-rtols: the two tolerances are the same"}
    foreach t $rtols {if {$t <= 0} {error "-rtols: [format %g $t] is no tolerance"}}
    if {![string is integer -strict [dict get $opts samples]] || [dict get $opts samples] < 0} {
        error "-samples must be a whole number"
    }
    if {![string is double -strict [dict get $opts threshold]]} {error "-threshold must be a number of mV"}
    if {[dict get $opts tree] ne "unknown"} {
        set tf [dict get $opts tree]
        if {![file isfile $tf]} {error "no tree file $tf"}
        dict set opts tree [tree_state [slurp $tf]]
    }
    dict set opts dir $dir
    set cases [collect $dir $opts]
    set text [record $cases $opts]
    set out [dict get $opts out]
    set tmp $out.tmp
    if {[catch {
        set fd [open $tmp w]
        puts -nonewline $fd $text
        close $fd
        file rename -force $tmp $out
    } why]} {
        file delete -force $tmp
        error "$out not written: $why"
    }
    return $text
}

# `git status --porcelain` as the header's words: clean, or the files changed.
proc calrecord::tree_state {porcelain} {
    set changed {}
    set untracked 0
    foreach line [split [string trimright $porcelain \n] \n] {
        if {$line eq ""} continue
        if {[string range $line 0 1] eq "??"} {incr untracked; continue}
        lappend changed [string range $line 3 end]
    }
    if {![llength $changed] && !$untracked} {return clean}
    set bearing [lsearch -all -inline -regexp $changed {^(tb|spice|rtl|signoff|scripts)/}]
    set s "[llength $changed] tracked file(s) changed"
    if {[llength $bearing]} {append s " (under tb/, spice/, rtl/, signoff/, scripts/: [join $bearing {, }])"}
    if {$untracked} {append s ", $untracked untracked"}
    return $s
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {calrecord::main $argv} text]} {
        puts stderr "calrecord: $text"
        exit 1
    }
    puts -nonewline $text
    exit 0
}
