#!/usr/bin/env tclsh
# all.tcl -- runs every *.test in tests/, each in its own tclsh, and sums the results.
#
# Prints each file's report, then a last line `N passed, N failed`, and exits non-zero when
# any test failed or was skipped, when a file did not report its totals (it crashed), or when
# there were no tests at all. Test files write their scratch files under build/tcl/.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tmp [file join $root build tcl tmp]
file mkdir $tmp

set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $here *.test]]
foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file -tmpdir $tmp 2>@1} out opts]
    puts $out
    if {[regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out \
            - total pass skip fail]} {
        incr passed $pass
        incr failed [expr {$fail + $skip}]
        if {$skip} {puts "$name: $skip test(s) skipped, counted as failed"}
        if {$status} {
            puts "$name: exited with an error"
            incr failed
        }
    } else {
        puts "$name: no totals reported (the file did not run to its end), counted as one failure"
        incr failed
    }
}
if {![llength $files] || $passed + $failed == 0} {
    puts "no tests found in $here"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
