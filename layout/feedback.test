# feedback.test -- tcltest cases of the feedback block's placement table (layout/feedback.tcl):
# every device of spice/feedback.spice has its place, and the Cf array is common-centroid with
# its ring of dummies. Run by `make layout` before Magic draws anything:
#   tclsh layout/feedback.test
# Exits non-zero when a case fails.
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here netlist.tcl]
source [file join $here place.tcl]
source [file join $here feedback.tcl]

set devs [netlist::flatten [netlist::read [file join $root spice feedback.spice]] feedback]
set rows [place::units $devs $feedback::rows]

# Position {column row} of each unit of the array rows, counted from the lower left.
set arrayrows {ring0 cf0 cf1 ring1}
set pos [dict create]
set widths {}
foreach row $rows {
    set r [lsearch -exact $arrayrows [lindex $row 0]]
    if {$r < 0} continue
    set c 0
    foreach u [lindex $row 2] {
        if {[dict get $u dummy]} {
            dict lappend pos dummy [list $c $r]
        } else {
            dict set pos [dict get $u dev] [list $c $r]
        }
        incr c
    }
    lappend widths $c
}

proc centroid {pos units} {
    set x 0.0
    set y 0.0
    foreach d $units {
        lassign [dict get $pos $d] c r
        set x [expr {$x + $c}]
        set y [expr {$y + $r}]
    }
    set n [llength $units]
    return [list [expr {$x / $n}] [expr {$y / $n}]]
}

# The units that each code selects, per side.
set codes {
    00 {N {XCAN} P {XCAP}}
    01 {N {XCAN XCBN} P {XCAP XCBP}}
    1x {N {XCAN XCBN XCC1N XCC2N} P {XCAP XCBP XCC1P XCC2P}}
}

test feedback-1 {every device of the block's netlist has its place} -body {
    llength $rows
} -result [llength $feedback::rows]

test feedback-2 {the array is 6 x 4 units: the 8 Cf units inside a ring of dummies} -body {
    set ring {}
    foreach d [dict get $pos dummy] {
        lassign $d c r
        if {$c != 0 && $c != 5 && $r != 0 && $r != 3} {lappend ring "dummy inside at $c $r"}
    }
    list $widths [llength [dict get $pos dummy]] $ring
} -result {{6 6 6 6} 16 {}}

test feedback-3 {both sides of codes 01 and 1x have their centroid in the array's middle} -body {
    set bad {}
    foreach {code sides} $codes {
        if {$code eq "00"} continue
        foreach side {N P} {
            set c [centroid $pos [dict get $sides $side]]
            if {$c ne {2.5 1.5}} {lappend bad "$code $side $c"}
        }
    }
    set bad
} -result {}

test feedback-4 {code 00 (A alone): AN and AP side by side in one row, mirrored about the middle} -body {
    list [centroid $pos XCAN] [centroid $pos XCAP] [centroid $pos {XCAN XCAP}]
} -result {{2.0 1.0} {3.0 1.0} {2.5 1.0}}

test feedback-5 {the array is its own mirror image about the middle column, N and P exchanged} -body {
    set bad {}
    dict for {d p} $pos {
        if {$d eq "dummy"} continue
        lassign $p c r
        set other [string map {N P P N} [string range $d 3 end]]
        set twin "XC[string range $d 2 2]$other"
        if {[string match XCC* $d]} {
            # C1 and C2 exchange too: C1N at the left of row 0 mirrors to C2P at its right.
            set twin [string map {C1 C2 C2 C1} $twin]
        }
        if {[dict get $pos $twin] ne [list [expr {5 - $c}] $r]} {lappend bad "$d $p $twin"}
    }
    set bad
} -result {}

cleanupTests
if {$::tcltest::numTests(Failed)} {exit 1}
