#!/usr/bin/env tclsh
# simtime.tcl ?-longest N? ?FOLDER ...? -- the simulation's core-minutes of sign-off runs: the
# wall time of every ngspice, Magic, Netgen and KLayout run that the run folders hold, times the
# threads it was given, summed, with the N (5) longest runs named. .ci/run prints it at its end,
# pass or fail. The folders default to build/signoff/rocap and build/signoff/core (`signoff run
# signoff/rocap.toml` and `signoff run signoff/core.toml`); their planted faults' runs are in
# them too (faults/NAME/run/, clean-NAME/run/), and so are counted.
#
# What a folder holds, and how a run's wall time is read from it (signoff gives no times, so
# they come from file times, to the second):
#   LOG.cmd and LOG      one tool run by signoff: LOG.cmd (`cd DIR && ARGV...`) is written just
#                        before the tool starts, and LOG is its output to its end. The tool is
#                        ARGV's program after any stdbuf, env, nice or timeout in front of it;
#                        runs of other programs (tclsh post scripts, a command bench's bash,
#                        patch, a fault's nested signoff) are not simulation runs and are left
#                        out, though the runs they start are counted where they leave folders.
#                        Wall time: from LOG.cmd's mtime to LOG's. Threads: KLayout's
#                        `-rd threads=N` (or thr=N), else 1.
#   run.sp and run.log   one ngspice run of a command bench (scripts/model.tcl writes the deck,
#   without run.log.cmd  then starts ngspice on it with its output into run.log): from run.sp's
#                        mtime to run.log's; one thread.
# A run whose log is missing (the tool never wrote it) is reported by name and not counted, and
# so is a log older than its start; either makes the exit status 1, as does a missing folder.
#
# Output:
#   simulation: 187.3 core-min in 312 runs (build/signoff/rocap, build/signoff/core)
#   by tool: ngspice 180.1 core-min in 296 runs; magic 2.0 core-min in 8 runs; ...
#   longest: rocap spec/linearity/slow_vdd_1.08 21.4 min (ngspice)
#   missing log: rocap spec/main/typ/run.log (ngspice; not counted)

package require Tcl 8.6

namespace eval simtime {
    variable tools {ngspice magic netgen klayout}
    variable wrappers {stdbuf env nice timeout}
}

# words LINE -- the words of a POSIX shell line as Python's shlex.join writes them: single
# quotes, double quotes with backslash escapes, backslashes; fails on an open quote.
proc simtime::words {line} {
    set words {}
    set word ""
    set in 0
    set n [string length $line]
    for {set i 0} {$i < $n} {incr i} {
        set c [string index $line $i]
        if {$c eq "'"} {
            set j [string first ' $line [expr {$i + 1}]]
            if {$j < 0} {error "a single quote is not closed: $line"}
            append word [string range $line [expr {$i + 1}] [expr {$j - 1}]]
            set in 1
            set i $j
        } elseif {$c eq "\""} {
            set in 1
            for {incr i} {$i < $n && [string index $line $i] ne "\""} {incr i} {
                if {[string index $line $i] eq "\\"} {incr i}
                append word [string index $line $i]
            }
            if {$i >= $n} {error "a double quote is not closed: $line"}
        } elseif {$c eq "\\"} {
            incr i
            append word [string index $line $i]
            set in 1
        } elseif {[string is space $c]} {
            if {$in} {lappend words $word}
            set word ""
            set in 0
        } else {
            append word $c
            set in 1
        }
    }
    if {$in} {lappend words $word}
    return $words
}

# command FILE -- what a LOG.cmd file ran: {tool NAME threads N}, NAME one of the simulation
# tools, or "" for any other program.
proc simtime::command {file} {
    variable tools
    variable wrappers
    set fd [open $file r]
    set line [string trim [read $fd]]
    close $fd
    set words [words $line]
    set at [lsearch -exact $words &&]
    if {[lindex $words 0] ne "cd" || $at < 0} {error "$file is not `cd DIR && COMMAND`: [string range $line 0 80]"}
    set argv [lrange $words [expr {$at + 1}] end]
    # past the wrappers and their options (stdbuf -oL, env A=B, nice -n 5, timeout 60)
    set i 0
    while {$i < [llength $argv] && [file tail [lindex $argv $i]] in $wrappers} {
        incr i
        while {$i < [llength $argv] && [regexp {^-|=|^[0-9.]+[smhd]?$} [lindex $argv $i]]} {incr i}
    }
    set program [string tolower [file tail [lindex $argv $i]]]
    if {$program ni $tools} {return [dict create tool "" threads 0]}
    # KLayout's decks take their threads as `-rd threads=N` (and thr=N); every other tool has one
    set threads 1
    if {$program eq "klayout"} {
        foreach word [lrange $argv [expr {$i + 1}] end] {
            if {[regexp {^(?:threads|thr)=([1-9][0-9]*)$} $word - n]} {set threads [expr {max($threads, $n)}]}
        }
    }
    return [dict create tool $program threads $threads]
}

# files DIR -- every file under DIR, hidden ones too, sorted.
proc simtime::files {dir} {
    set out [glob -nocomplain -types f -directory $dir * .*]
    foreach sub [glob -nocomplain -types d -directory $dir * .*] {
        if {[file tail $sub] in {. ..}} continue
        lappend out {*}[files $sub]
    }
    return [lsort $out]
}

# The run's name: its log's folder below the run folder, and the log's name when it is not
# run.log (cells/core/extract).
proc simtime::name {top log} {
    set parts [lrange [file split $log] [llength [file split $top]] end]
    set stem [file rootname [lindex $parts end]]
    set parts [lrange $parts 0 end-1]
    if {$stem ne "run" || ![llength $parts]} {lappend parts $stem}
    return [join $parts /]
}

# runs DIR -- the simulation runs under the run folder DIR: a list of dicts {folder name tool
# threads start end minutes} and a list of problems {folder name tool why}.
proc simtime::runs {dir} {
    set runs {}
    set problems {}
    set label [file tail $dir]
    set all [files $dir]
    foreach file $all {
        if {[string match *.log.cmd $file]} {
            set log [file rootname $file]
            set c [command $file]
            if {[dict get $c tool] eq ""} continue
            set start [file mtime $file]
        } elseif {[file tail $file] eq "run.sp" && ![file exists [file join [file dirname $file] run.log.cmd]]} {
            set log [file join [file dirname $file] run.log]
            set c [dict create tool ngspice threads 1]
            set start [file mtime $file]
        } else {
            continue
        }
        set name [name $dir $log]
        if {![file isfile $log]} {
            lappend problems [dict create folder $label name $name tool [dict get $c tool] \
                why "missing log: $label [show $dir $log] ([dict get $c tool]; not counted)"]
            continue
        }
        set end [file mtime $log]
        if {$end < $start} {
            lappend problems [dict create folder $label name $name tool [dict get $c tool] \
                why "log older than its start: $label [show $dir $log] ([dict get $c tool]; not counted)"]
            continue
        }
        lappend runs [dict create folder $label name $name tool [dict get $c tool] \
            threads [dict get $c threads] start $start end $end \
            minutes [expr {($end - $start) / 60.0}]]
    }
    return [list $runs $problems]
}

proc simtime::show {top file} {
    join [lrange [file split $file] [llength [file split $top]] end] /
}

proc simtime::count {n} {expr {$n == 1 ? "1 run" : "$n runs"}}

# report FOLDERS N -- the lines to print and the exit status: {lines status}.
proc simtime::report {folders longest} {
    variable tools
    set runs {}
    set problems {}
    set shown {}
    foreach dir $folders {
        if {![file isdirectory $dir]} {
            lappend problems [dict create why "no run folder $dir: its runs are not counted"]
            continue
        }
        lappend shown $dir
        lassign [runs $dir] r p
        lappend runs {*}$r
        lappend problems {*}$p
    }
    set total 0.0
    foreach r $runs {set total [expr {$total + [dict get $r minutes] * [dict get $r threads]}]}
    set lines [list [format "simulation: %.1f core-min in %s (%s)" $total [count [llength $runs]] \
        [expr {[llength $shown] ? [join $shown {, }] : "no run folder"}]]]
    set by {}
    foreach tool $tools {
        set n 0
        set sum 0.0
        foreach r $runs {
            if {[dict get $r tool] ne $tool} continue
            incr n
            set sum [expr {$sum + [dict get $r minutes] * [dict get $r threads]}]
        }
        if {$n} {lappend by [format "%s %.1f core-min in %s" $tool $sum [count $n]]}
    }
    if {[llength $by]} {lappend lines "by tool: [join $by {; }]"}
    set sorted [lsort -decreasing -real -index end [lmap r $runs {list $r [dict get $r minutes]}]]
    foreach pair [lrange $sorted 0 [expr {$longest - 1}]] {
        set r [lindex $pair 0]
        set threads [expr {[dict get $r threads] > 1 ? ", [dict get $r threads] threads" : ""}]
        lappend lines [format "longest: %s %s %.1f min (%s%s)" [dict get $r folder] [dict get $r name] \
            [dict get $r minutes] [dict get $r tool] $threads]
    }
    foreach p $problems {lappend lines [dict get $p why]}
    return [list $lines [expr {[llength $problems] ? 1 : 0}]]
}

proc simtime::main {argv} {
    set longest 5
    set folders {}
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -glob -- $a {
            -longest {
                set argv [lassign $argv longest]
                if {![string is integer -strict $longest] || $longest < 0} {error "-longest needs a count"}
            }
            -* {error "unknown option $a (-longest N)"}
            default {lappend folders $a}
        }
    }
    if {![llength $folders]} {set folders {build/signoff/rocap build/signoff/core}}
    lassign [report $folders $longest] lines status
    puts [join $lines \n]
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {simtime::main $argv} status]} {
        puts stderr "simtime.tcl: $status"
        exit 1
    }
    exit $status
}
