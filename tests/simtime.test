# simtime.test -- tcltest cases of scripts/simtime.tcl, the simulation's core-minutes that
# .ci/run prints: its reading of signoff's command lines, which runs it counts, and its report on
# small synthetic run folders with known answers: the folders are hand-written in
# tests/cases/simtime/, and their files' times, which git does not keep, are set on a copy from
# the table `times` below. Run by tests/all.tcl.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases simtime]
source [file join $root scripts simtime.tcl]

# The time of every file of the case folders, in seconds after $base. Known answers, in
# minutes of wall time:
#   rocap: linearity 21.4, gain 5.0, the model bench's two ngspice runs 6.0 and 8.0, the fault's
#          main run 10.0 (post script, command bench, patch and the fault's signoff not counted):
#          50.4 core-min in 5 runs
#   core:  Magic 0.5, Netgen 0.2, KLayout 1.5 on 4 threads (6.0 core-min), ngspice 2.0:
#          8.7 core-min in 4 runs
#   missing: one ngspice run of 1.0; sample 3 and the model's core run have no log
#   backwards: a log 60 s older than its command line
set base [clock scan "2026-12-23 23:22:00" -format "%Y-%m-%d %H:%M:%S" -timezone :UTC]
set times {
    rocap/spec/linearity/slow_vdd_1.08/run.sp 0
    rocap/spec/linearity/slow_vdd_1.08/run.log.cmd 0
    rocap/spec/linearity/slow_vdd_1.08/run.log 1284
    rocap/spec/linearity/slow_vdd_1.08/post.log.cmd 1284
    rocap/spec/linearity/slow_vdd_1.08/post.log 1290
    rocap/spec/gain/typ/run.sp 100
    rocap/spec/gain/typ/run.log.cmd 100
    rocap/spec/gain/typ/run.log 400
    rocap/spec/model/typ/command.log.cmd 0
    rocap/spec/model/typ/command.log 900
    rocap/spec/model/typ/core/run.sp 10
    rocap/spec/model/typ/core/run.log 370
    rocap/spec/model/typ/gain/run.sp 10
    rocap/spec/model/typ/gain/run.log 490
    rocap/faults/sh_wrong_phase/patch.log.cmd 0
    rocap/faults/sh_wrong_phase/patch.log 1
    rocap/faults/sh_wrong_phase/run.log.cmd 1
    rocap/faults/sh_wrong_phase/run.log 700
    rocap/faults/sh_wrong_phase/run/spec/main/typ/run.sp 5
    rocap/faults/sh_wrong_phase/run/spec/main/typ/run.log.cmd 5
    rocap/faults/sh_wrong_phase/run/spec/main/typ/run.log 605
    core/cells/core/extract.log.cmd 0
    core/cells/core/extract.log 30
    core/cells/core/netgen.log.cmd 30
    core/cells/core/netgen.log 42
    core/drc/main.log.cmd 0
    core/drc/main.log 90
    core/spec/core/typ/run.sp 0
    core/spec/core/typ/run.log.cmd 0
    core/spec/core/typ/run.log 120
    missing/spec/offset/slow_sample_1/run.sp 0
    missing/spec/offset/slow_sample_1/run.log.cmd 0
    missing/spec/offset/slow_sample_1/run.log 60
    missing/spec/offset/slow_sample_3/run.sp 0
    missing/spec/offset/slow_sample_3/run.log.cmd 0
    missing/spec/model/slow/core/run.sp 10
    backwards/spec/startup/typ/run.sp 100
    backwards/spec/startup/typ/run.log.cmd 100
    backwards/spec/startup/typ/run.log 40
}

# A copy of the case folders NAMES in the temporary directory, every file with its time from
# `times`; a file of a copied folder that `times` does not give fails the case. Returns the
# copy's folder.
proc folders {tag args} {
    set top [file join [temporaryDirectory] simtime_$tag]
    file delete -force $top
    file mkdir $top
    set times $::times
    foreach name $args {
        file copy [file join $::cases $name] [file join $top $name]
        foreach file [simtime::files [file join $top $name]] {
            set path [simtime::show $top $file]
            if {![dict exists $times $path]} {error "the table times gives no time for $path"}
            file mtime $file [expr {$::base + [dict get $times $path]}]
        }
    }
    return $top
}

# Runs scripts/simtime.tcl with ARGS; {exit-status output}.
proc simtime {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root scripts simtime.tcl] {*}$args 2>@1} out]
    list $status [regsub {\nchild process exited abnormally$} $out {}]
}

# ------------------------------------------------------------------------ command lines

test words-shlex {shell words as shlex.join writes them} -body {
    simtime::words {cd '/a b/c' && netgen -batch lvs 'x.spice top' "y \"z\"" a\ b 'it'"'"'s'}
} -result {cd {/a b/c} && netgen -batch lvs {x.spice top} {y "z"} {a b} it's}

test words-open-quote {an open quote fails} -body {
    simtime::words {cd x && ngspice 'run.sp}
} -returnCodes error -result {a single quote is not closed: cd x && ngspice 'run.sp}

test command-tools {the tool behind each command line, past stdbuf; KLayout's threads} -body {
    lmap f {rocap/spec/linearity/slow_vdd_1.08/run.log.cmd rocap/spec/gain/typ/run.log.cmd
            core/cells/core/extract.log.cmd core/cells/core/netgen.log.cmd core/drc/main.log.cmd
            rocap/spec/linearity/slow_vdd_1.08/post.log.cmd rocap/spec/model/typ/command.log.cmd
            rocap/faults/sh_wrong_phase/patch.log.cmd rocap/faults/sh_wrong_phase/run.log.cmd} {
        simtime::command [file join $::cases $f]
    }
} -result {{tool ngspice threads 1} {tool ngspice threads 1} {tool magic threads 1} {tool netgen threads 1} {tool klayout threads 4} {tool {} threads 0} {tool {} threads 0} {tool {} threads 0} {tool {} threads 0}}

test command-garbled {a command file that is not signoff's `cd DIR && COMMAND` fails} -body {
    set f [file join [temporaryDirectory] garbled.log.cmd]
    set fd [open $f w]
    puts $fd "ngspice -b run.sp"
    close $fd
    simtime::command $f
} -returnCodes error -match glob -result {*garbled.log.cmd is not `cd DIR && COMMAND`: ngspice -b run.sp}

# ------------------------------------------------------------------------ runs

test runs-rocap {the runs of the whole IP's folder: the tool runs, the model bench's ngspice runs, the fault's} -body {
    set top [folders rocap rocap]
    lassign [simtime::runs [file join $top rocap]] runs problems
    list [lmap r $runs {list [dict get $r name] [dict get $r tool] [format %.1f [dict get $r minutes]]}] $problems
} -result {{{faults/sh_wrong_phase/run/spec/main/typ ngspice 10.0} {spec/gain/typ ngspice 5.0} {spec/linearity/slow_vdd_1.08 ngspice 21.4} {spec/model/typ/core ngspice 6.0} {spec/model/typ/gain ngspice 8.0}} {}}

test runs-core {the drawn core's folder: Magic, Netgen, KLayout on 4 threads, ngspice} -body {
    set top [folders core core]
    lassign [simtime::runs [file join $top core]] runs problems
    list [lmap r $runs {list [dict get $r name] [dict get $r tool] [dict get $r threads] [format %.1f [dict get $r minutes]]}] $problems
} -result {{{cells/core/extract magic 1 0.5} {cells/core/netgen netgen 1 0.2} {drc/main klayout 4 1.5} {spec/core/typ ngspice 1 2.0}} {}}

# ------------------------------------------------------------------------ the report

test report-both {both sign-off folders: the sum, the tools and the five longest runs} -body {
    set top [folders both rocap core]
    cd $top
    set result [simtime rocap core]
    cd $::root
    set result
} -result {0 {simulation: 59.1 core-min in 9 runs (rocap, core)
by tool: ngspice 52.4 core-min in 6 runs; magic 0.5 core-min in 1 run; netgen 0.2 core-min in 1 run; klayout 6.0 core-min in 1 run
longest: rocap spec/linearity/slow_vdd_1.08 21.4 min (ngspice)
longest: rocap faults/sh_wrong_phase/run/spec/main/typ 10.0 min (ngspice)
longest: rocap spec/model/typ/gain 8.0 min (ngspice)
longest: rocap spec/model/typ/core 6.0 min (ngspice)
longest: rocap spec/gain/typ 5.0 min (ngspice)}}

test report-missing-log {runs without a log are named and not counted, and the status is 1} -body {
    set top [folders missing missing]
    simtime [file join $top missing]
} -match glob -result {1 {simulation: 1.0 core-min in 1 run (*/simtime_missing/missing)
by tool: ngspice 1.0 core-min in 1 run
longest: missing spec/offset/slow_sample_1 1.0 min (ngspice)
missing log: missing spec/model/slow/core/run.log (ngspice; not counted)
missing log: missing spec/offset/slow_sample_3/run.log (ngspice; not counted)}}

test report-backwards {a log older than its command line is reported, not counted as negative or zero} -body {
    set top [folders backwards backwards]
    simtime [file join $top backwards]
} -match glob -result {1 {simulation: 0.0 core-min in 0 runs (*/simtime_backwards/backwards)
log older than its start: backwards spec/startup/typ/run.log (ngspice; not counted)}}

test report-no-folder {a missing run folder is reported, and the status is 1} -body {
    set top [folders nofolder core]
    cd $top
    set result [simtime -longest 1 core rocap]
    cd $::root
    set result
} -result {1 {simulation: 8.7 core-min in 4 runs (core)
by tool: ngspice 2.0 core-min in 1 run; magic 0.5 core-min in 1 run; netgen 0.2 core-min in 1 run; klayout 6.0 core-min in 1 run
longest: core spec/core/typ 2.0 min (ngspice)
no run folder rocap: its runs are not counted}}

test report-default-folders {without arguments it reads build/signoff/rocap and build/signoff/core} -body {
    set top [folders defaults rocap core]
    file mkdir [file join $top build signoff]
    file rename [file join $top rocap] [file join $top build signoff rocap]
    file rename [file join $top core] [file join $top build signoff core]
    cd $top
    set result [simtime -longest 0]
    cd $::root
    set result
} -result {0 {simulation: 59.1 core-min in 9 runs (build/signoff/rocap, build/signoff/core)
by tool: ngspice 52.4 core-min in 6 runs; magic 0.5 core-min in 1 run; netgen 0.2 core-min in 1 run; klayout 6.0 core-min in 1 run}}

# the copies, so that tcltest reports no files left behind
foreach f [glob -nocomplain -directory [temporaryDirectory] simtime_* garbled.log.cmd] {file delete -force $f}

cleanupTests
