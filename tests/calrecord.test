# calrecord.test -- tcltest cases of scripts/calrecord.tcl, the record of the calibration bench at
# two reltols (make cal-sweep) and at the bench's own alone (make mc-cal). Inputs:
# tests/cases/calrecord/ (hand-written run folders as signoff leaves them, trimmed to the lines the
# script reads). Run by tests/all.tcl.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases calrecord]
source [file join $root scripts calrecord.tcl]

# The record of the case folder NAME for CORNERS and MIS (one case a folder unless said), as lines.
proc record_of {name corners mis args} {
    set out [file join [temporaryDirectory] record.txt]
    file delete -force $out
    set text [calrecord::main [list -out $out -title test -corners $corners -mis $mis -fclk 100e3 \
        -rtols 1e-3,1e-4 {*}$args [file join $::cases $name]]]
    return [split $text \n]
}

# The same at one tolerance, the bench's own (1e-4), as make mc-cal writes it.
proc record_one {name corners mis args} {
    set out [file join [temporaryDirectory] record.txt]
    file delete -force $out
    set text [calrecord::main [list -out $out -title {make mc-cal} -corners $corners -mis $mis -fclk 100e3 \
        -rtols 1e-4 {*}$args [file join $::cases $name]]]
    return [split $text \n]
}

# The lines of LINES that begin with PREFIX.
proc lines_with {lines prefix} {
    return [lsearch -all -inline -glob $lines "$prefix*"]
}

# ------------------------------------------------------------------------ numbers and words

test number-suffixes {SPICE numbers with and without a scale} -body {
    lmap t {230f -310f 0f 2.3e-13 100e3 100000.0 1meg 0.0001 1e-3 5p} {format %.6g [calrecord::number $t]}
} -result {2.3e-13 -3.1e-13 0 2.3e-13 100000 100000 1e+06 0.0001 0.001 5e-12}

test number-refused {a word is no number} -body {
    calrecord::number abc
} -returnCodes error -result {"abc" is not a number}

test ff-words {C1 - C2 as the record prints it} -body {
    lmap f {-3.1e-13 0 9e-14 2.3e-13 1.25e-14} {calrecord::ff $f}
} -result {-310 0 +90 +230 +12.5}

test tol-words {tolerances as the record prints them} -body {
    lmap t {0.001 0.0001 1e-3 3e-4} {calrecord::tol $t}
} -result {1e-3 1e-4 1e-3 3e-4}

# ------------------------------------------------------------------------ stops

test stop-node {ngspice's timestep stop: time, place against the clock, node} -body {
    calrecord::stop_of "x\ndoAnalyses: TRAN:  Timestep too small; time = 0.000175023, timestep = 1.25e-19: trouble with node \"xdut.xcmp.outp\"\nrun simulation(s) aborted\n" 100e3
} -result {Timestep too small at 175.023 us (23 ns after CLK rose at 175.000 us), timestep 1.25e-19, node xdut.xcmp.outp}

test stop-instance {a stop that names a device, not a node} -body {
    calrecord::stop_of "doAnalyses: TRAN:  Timestep too small; time = 6.007e-05, timestep = 1e-18: trouble with xdut.x1.m3:psp103-instance\n" 100e3
} -result {Timestep too small at 60.07 us (70 ns after CLK fell at 60.000 us), timestep 1e-18, trouble with xdut.x1.m3:psp103-instance}

test stop-unrecorded {a stop whose cause ngspice left unrecorded keeps ngspice's words} -body {
    calrecord::stop_of "No. of Data Rows : 1174\ndoAnalyses: TRAN:  Timestep too small; time = 2.21155e-06, timestep = 1.25e-19: cause unrecorded.\n\nrun simulation(s) aborted\n" 100e3
} -result {Timestep too small at 2.21155 us (in the first clock period, before CLK starts: the supply's ramp and the bias's start-up), timestep 1.25e-19, cause unrecorded.}

test stop-ramp {a stop in the first period is before the clock starts} -body {
    calrecord::stop_of "doAnalyses: TRAN:  Timestep too small; time = 5.2e-06, timestep = 1e-19\n" 100e3
} -result {Timestep too small at 5.2 us (in the first clock period, before CLK starts: the supply's ramp and the bias's start-up), timestep 1e-19}

test stop-error {another ngspice error is a stop, with its line} -body {
    calrecord::stop_of "Circuit: x\nError: unknown subckt: xdut\n" 100e3
} -result {ngspice: Error: unknown subckt: xdut}

test stop-none {a finished log holds no stop; figures named Error or error_count are none either} -body {
    set log [calrecord::slurp [file join $cases pair spec cal slow_fclk_100000.0_mis_230f_rtol_0.001 run.log]]
    calrecord::stop_of "${log}Error = 0\nerror_count = 0\n" 100e3
} -result {}

# ------------------------------------------------------------------------ post.log

test post-figures {periods and residual_mv} -body {
    calrecord::post_figures [file join $cases pair spec cal slow_fclk_100000.0_mis_230f_rtol_0.001 post.log]
} -result {periods 13 residual_mv 0.055284}

test post-reason {post.tcl's reason for no figures is a failed run} -body {
    calrecord::post_figures [file join $cases postfail spec cal fast_fclk_100000.0_mis_-310f_rtol_0.0001 post.log]
} -result {failed {post: 0 whole period(s) after done + 4 periods (from 0.00029 s, data to 0.0003 s); 2 needed}}

test post-garbled {a figure that is no number fails} -body {
    calrecord::post_figures [file join $cases garbled spec cal slow_fclk_100000.0_mis_0f_rtol_0.001 post.log]
} -returnCodes error -match glob -result {*post.log: residual_mv = 0.05x is not a number}

test post-missing {no post.log fails} -body {
    calrecord::post_figures [file join $cases nopost spec cal slow_fclk_100000.0_mis_0f_rtol_0.001 post.log]
} -returnCodes error -result {no post.log}

test post-short {a post.log with one figure, or with another line, fails} -setup {
    set dir [file join [temporaryDirectory] post]
    file mkdir $dir
    set fd [open [file join $dir one.log] w]; puts $fd "periods = 13"; close $fd
    set fd [open [file join $dir other.log] w]; puts $fd "periods = 13\nresidual_mv = 0.1\nnote: read"; close $fd
    set fd [open [file join $dir empty.log] w]; close $fd
} -body {
    lmap f {one other empty} {
        catch {calrecord::post_figures [file join $dir $f.log]} m
        regsub {^.*/} $m {}
    }
} -cleanup {
    file delete -force $dir
} -result {{one.log: no residual_mv} {other.log: line not understood: "note: read"} {empty.log is empty}}

# ------------------------------------------------------------------------ records

test record-pair {a completed pair: its row, no case named, the summary} -body {
    set lines [record_of pair slow 230f]
    list [lindex [lines_with $lines slow] 0] [lines_with $lines moved] [lines_with $lines stopped] \
        [lindex [lines_with $lines summary] 0]
} -result [list \
    {slow        +230      13      13      0.0553      0.0560   -0.0007   40211/61873  completed | completed} \
    {{moved: none (no case with both runs completed differs by more than 0.1 mV or in periods)}} \
    {{stopped or failed: none}} \
    {summary: 1 cases, 2 runs: 2 completed, 0 stopped, 0 failed in post.tcl; at 1e-3 (the bench's own) 1 of 1 completed; 0 case(s) moved; largest |diff| 0.0007 mV (slow +230 fF); periods of completed runs: 13 in 2 runs}]

test record-header {the header says what ran, from which commit and tree} -setup {
    set tree [file join [temporaryDirectory] tree.txt]
    set fd [open $tree w]; puts $fd " M tb/cal.sp\n M Makefile\n?? new.tcl"; close $fd
} -body {
    set lines [record_of pair slow 230f -command {signoff sim signoff/rocap.toml cal --corner slow} \
        -commit abc1234 -tree $tree -started {2026-12-24 20:40} -status 0]
    list [lindex $lines 2] [lindex $lines 3] [string match {# runs started 2026-12-24 20:40 UTC, record written * UTC; signoff's exit status 0} [lindex $lines 4]]
} -cleanup {
    file delete $tree
} -result {{# command: signoff sim signoff/rocap.toml cal --corner slow} {# commit abc1234; tree when the runs started: 2 tracked file(s) changed (under tb/, spice/, rtl/, signoff/, scripts/: tb/cal.sp), 1 untracked} 1}

test record-stopped {a stopped run: its stop in the row and on a line of its own, never dropped} -body {
    set lines [record_of stopped slow -170f]
    list [lindex [lines_with $lines slow] 0] [lines_with $lines stopped] [lindex [lines_with $lines summary] 0]
} -result [list \
    {slow        -170       -      13           -     -0.6585         -       -/60502  stopped: Timestep too small at 175.023 us (23 ns after CLK rose at 175.000 us), timestep 1.25e-19, node xdut.xcmp.outp | completed} \
    {{stopped at 1e-3: slow -170 fF: Timestep too small at 175.023 us (23 ns after CLK rose at 175.000 us), timestep 1.25e-19, node xdut.xcmp.outp (build folder slow_fclk_100000.0_mis_-170f_rtol_0.001)}} \
    {summary: 1 cases, 2 runs: 1 completed, 1 stopped, 0 failed in post.tcl; at 1e-3 (the bench's own) 0 of 1 completed; 0 case(s) moved; periods of completed runs: 13 in 1 runs}]

test record-moved {a pair that moves by more than 0.1 mV is named} -body {
    lines_with [record_of moved fast 230f] moved
} -result {{moved: fast +230 fF: residual 0.3838 mV at 1e-3, 0.5286 mV at 1e-4 (diff -0.1448 mV)}}

test record-threshold {the same pair within a 0.2 mV threshold moves not} -body {
    lines_with [record_of moved fast 230f -threshold 0.2] moved
} -result {{moved: none (no case with both runs completed differs by more than 0.2 mV or in periods)}}

test record-postfail {post.tcl's reason is a recorded failure} -body {
    lines_with [record_of postfail fast -310f] failed
} -result {{failed at 1e-4: fast -310 fF: post: 0 whole period(s) after done + 4 periods (from 0.00029 s, data to 0.0003 s); 2 needed (build folder fast_fclk_100000.0_mis_-310f_rtol_0.0001)}}

test record-decks {a pair whose decks differ beyond rtol is named} -body {
    lines_with [record_of decks slow 90f] decks
} -result {{decks differ: slow +90 fF: the runs at 1e-3 and 1e-4 simulated decks that differ other than in rtol (run.sp, cells.spice)}}

test record-deck-versions {the header says whether the nominal runs of a corner simulated one deck} -body {
    list [lindex [lines_with [record_of pair slow 230f] {# Decks}] 0] [lindex [lines_with [record_of decks slow 90f] {# Decks}] 0]
} -match glob -result {{# Decks as run: *pair/spec/cal/RUN (run.sp: *; cells.spice). Every nominal run of a corner simulated the same deck but for rtol and mis.} {# Decks as run: *decks/spec/cal/RUN *DECKS VARY: * (corner and decks: slow 2): the tree changed while signoff read it.}}

test record-samples {samples: rows, a sample whose periods and residual move, statistics at each tolerance} -body {
    set lines [record_of samples slow 230f -samples 2]
    list [lines_with $lines slow] [lines_with $lines moved] [lines_with $lines statistics]
} -result [list \
    {{slow        +230 nominal      13      13      0.0553      0.0561   -0.0008   40000/60000  completed | completed} {slow        +230       1      13      13      1.0000      1.0100   -0.0100   40000/60000  completed | completed} {slow        +230       2      13      14      2.0000      2.5000   -0.5000   40000/60000  completed | completed}} \
    {{moved: slow +230 fF, sample 2: residual 2.0000 mV at 1e-3, 2.5000 mV at 1e-4 (diff -0.5000 mV); periods 13 at 1e-3, 14 at 1e-4}} \
    {{statistics at 1e-3 (the shipping tolerance), 2 of 2 samples completed: mean +1.5000 mV, sigma 0.7071 mV (n - 1), mean +- 3 sigma -0.6213..+3.6213 mV, min +1.0000 mV, max +2.0000 mV} {statistics at 1e-4 (the check), 2 of 2 samples completed: mean +1.7550 mV, sigma 1.0536 mV (n - 1), mean +- 3 sigma -1.4058..+4.9158 mV, min +1.0100 mV, max +2.5000 mV}}]

# ------------------------------------------------------------------------ one tolerance (make mc-cal)

test one-header {at one tolerance the header says every run is at the bench's own, and the table has no comparison} -body {
    set lines [record_one single slow 230f -samples 4]
    list [lindex $lines 2] [lindex [lines_with $lines corner] 0] \
        [llength [lsearch -all -regexp $lines {diff|moved|rtol 1e-3|at 1e-3}]]
} -result [list \
    {# Every run is at the bench's own tolerance, 1e-4, so no sample has a run at another tolerance to move against: the record has no comparison columns (make cal-sweep's record, runs/cal_sweep.txt, sets the bench's tolerance beside 1e-3).} \
    {corner  C1-C2/fF  sample per_1e-4    res_1e-4    rows  state at 1e-4} \
    0]

test one-completed {a completed sample: its periods, residual, rows and state} -body {
    lrange [lines_with [record_one single slow 230f -samples 4] slow] 0 1
} -result [list \
    {slow        +230 nominal      13      0.0557   35225  completed} \
    {slow        +230       1      13      1.0934   35100  completed}]

test one-stopped {a stopped sample: its stop in the row and on a line of its own, out of the statistics} -body {
    set lines [record_one single slow 230f -samples 4]
    list [lindex [lines_with $lines slow] 2] [lines_with $lines stopped] [lines_with $lines statistics] \
        [lines_with $lines summary]
} -result [list \
    {slow        +230       2       -           -       -  stopped: Timestep too small at 50.0297 us (30 ns after CLK fell at 50.000 us), timestep 1.25e-19, node xdut.vcmi} \
    {{stopped at 1e-4: slow +230 fF, sample 2: Timestep too small at 50.0297 us (30 ns after CLK fell at 50.000 us), timestep 1.25e-19, node xdut.vcmi (build folder slow_fclk_100000.0_mis_230f_rtol_0.0001_sample_2)}} \
    {{statistics at 1e-4, 2 of 4 samples completed (the nominal not among them): mean +0.4936 mV, sigma 0.8482 mV (n - 1), mean +- 3 sigma -2.0509..+3.0382 mV, min -0.1061 mV, max +1.0934 mV}} \
    {{summary: 5 cases, 5 runs, all at 1e-4 (the bench's own): 3 completed, 1 stopped, 1 failed in post.tcl; periods of completed runs: 13 in 2 runs, 14 in 1 runs}}]

test one-postfail {at one tolerance, post.tcl's reason is a recorded failure} -body {
    set lines [record_one single slow 230f -samples 4]
    list [lindex [lines_with $lines slow] 4] [lines_with $lines failed]
} -result [list \
    {slow        +230       4       -           -   34000  failed: post: 0 whole period(s) after done + 4 periods (from 0.00029 s, data to 0.0003 s); 2 needed} \
    {{failed at 1e-4: slow +230 fF, sample 4: post: 0 whole period(s) after done + 4 periods (from 0.00029 s, data to 0.0003 s); 2 needed (build folder slow_fclk_100000.0_mis_230f_rtol_0.0001_sample_4)}}]

test one-garbled {at one tolerance a garbled post.log fails the record, and the old record stays} -setup {
    set out [file join [temporaryDirectory] kept.txt]
    set fd [open $out w]; puts -nonewline $fd "old record\n"; close $fd
} -body {
    set status [catch {exec [info nameofexecutable] [file join $root scripts calrecord.tcl] -out $out \
        -corners slow -mis 230f -fclk 100e3 -rtols 1e-4 -samples 1 [file join $cases singlegarbled]} message]
    list $status [regsub {^calrecord: .*/} $message {}] [calrecord::slurp $out] [file exists $out.tmp]
} -cleanup {
    file delete $out
} -result {1 {post.log: residual_mv = 1.09x is not a number} {old record
} 0}

test one-other-tolerance {at one tolerance a run at another tolerance fails the record} -body {
    record_one pair slow 230f
} -returnCodes error -match glob -result {*rtol_0.001: rtol 0.001 is not the 1e-4 asked for}

test one-missing-sample {at one tolerance a sample asked for with no run folder fails} -body {
    record_one single slow 230f -samples 5
} -returnCodes error -match glob -result {no run folder in *single/spec/cal for slow, C1 - C2 = +230 fF, sample 5, rtol 1e-4}

# ------------------------------------------------------------------------ what fails the record

test fail-nopost {a run that ngspice finished with no post.log fails the record} -body {
    record_of nopost slow 0f
} -returnCodes error -match glob -result {*mis_0f_rtol_0.001: no post.log, and run.log holds no ngspice stop*}

test fail-garbled {a garbled post.log fails the record} -body {
    record_of garbled slow 0f
} -returnCodes error -match glob -result {*post.log: residual_mv = 0.05x is not a number}

test fail-tolerance {a log that ran another tolerance than the deck's rtol fails} -body {
    record_of wrongtol slow 0f
} -returnCodes error -match glob -result {*run.log: run_reltol = 1.00000e-03, but the deck's rtol is 0.0001}

test fail-missing-case {a case asked for with no run folder fails} -body {
    record_of pair slow 230f,0f
} -returnCodes error -match glob -result {no run folder in *pair/spec/cal for slow, C1 - C2 = 0 fF, rtol 1e-3}

test fail-extra-folder {a run folder that no case asks for fails} -body {
    record_of samples slow 230f
} -returnCodes error -match glob -result {run folders of no case asked for: slow_fclk_100000.0_mis_230f_rtol_0.0001_sample_1, *}

test fail-clock {runs at another clock than asked for fail} -body {
    calrecord::main [list -out [file join [temporaryDirectory] r.txt] -corners slow -mis 230f -fclk 250e3 \
        -rtols 1e-3,1e-4 [file join $cases pair]]
} -returnCodes error -match glob -result {*rtol_0.0001: fclk 100000.0 Hz, not the 250000.0 Hz asked for}

test fail-no-folder {a folder with no runs fails} -body {
    record_of nothere slow 230f
} -returnCodes error -match glob -result {no run folders: *nothere/spec/cal is not a folder}

# ------------------------------------------------------------------------ the command line

test script-keeps-record {a failed record exits 1 with the reason and leaves the old record as it was} -setup {
    set out [file join [temporaryDirectory] kept.txt]
    set fd [open $out w]; puts -nonewline $fd "old record\n"; close $fd
} -body {
    set status [catch {exec [info nameofexecutable] [file join $root scripts calrecord.tcl] -out $out \
        -corners slow -mis 0f -fclk 100e3 -rtols 1e-3,1e-4 [file join $cases garbled]} message]
    list $status [string match "calrecord: *is not a number*" $message] [calrecord::slurp $out] [file exists $out.tmp]
} -cleanup {
    file delete $out
} -result {1 1 {old record
} 0}

test script-writes {a record that can be read is written, exit 0, even with a stopped run} -setup {
    set out [file join [temporaryDirectory] written.txt]
    file delete $out
} -body {
    exec [info nameofexecutable] [file join $root scripts calrecord.tcl] -out $out -title {make cal-sweep} \
        -corners slow -mis -170f -fclk 100e3 -rtols 1e-3,1e-4 [file join $cases stopped]
    set text [calrecord::slurp $out]
    list [string match "# $out: written by scripts/calrecord.tcl (make cal-sweep)*" $text] \
        [regexp -line {^stopped at 1e-3: slow -170 fF: Timestep too small} $text]
} -cleanup {
    file delete $out
} -result {1 1}

test script-arguments {an unknown argument, a missing option, three tolerances or two the same fail} -body {
    set script [file join $root scripts calrecord.tcl]
    set r {}
    foreach argv {{-bogus 1 dir} {-corners slow -mis 0f -fclk 100e3 -rtols 1e-3,1e-4 dir}
            {-out x -corners slow -mis 0f -fclk 100e3 -rtols 1e-4,1e-3,1e-5 dir}
            {-out x -corners slow -mis 0f -fclk 100e3 -rtols 1e-4,0.0001 dir}
            {-out x -corners slow -mis 0f -fclk 100e3 -rtols 0 dir}} {
        lappend r [catch {exec [info nameofexecutable] $script {*}$argv} m] $m
    }
    set r
} -result {1 {calrecord: unknown argument "-bogus"} 1 {calrecord: -out is needed} 1 {calrecord: -rtols takes one tolerance (the bench's own) or two (the bench's own first, then the comparison)} 1 {calrecord: -rtols: the two tolerances are the same} 1 {calrecord: -rtols: 0 is no tolerance}}

test tree-clean {a clean tree} -body {
    calrecord::tree_state ""
} -result clean

cleanupTests
