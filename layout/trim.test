# trim.test -- tcltest cases of the trim array's placement table (layout/trim.tcl) against its
# netlist (spice/trim.spice). Run by `make layout` before Magic draws anything:
#   tclsh layout/trim.test
# Exits non-zero when a case fails.
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
# Sourced by tclsh, layout/trim.tcl defines its table and draws nothing.
source [file join $here trim.tcl]

set devs [netlist::flatten [netlist::read [file join $root spice trim.spice]] trim]

# The array's places: row -> list of unit names (dummy for a dummy), the capacitor rows only.
proc places {} {
    set out {}
    foreach row [place::units $::devs [trim::rows]] {
        lassign $row name kind units
        if {$kind ne "cap"} continue
        lappend out [lmap u $units {expr {[dict get $u dummy] ? "dummy" : [dict get $u dev]}}]
    }
    return $out
}

test trim-1 {every device of spice/trim.spice has its place, and nothing else} -body {
    llength [place::units $devs [trim::rows]]
} -result 10

test trim-2 {a 6 x 10 field: 31 units inside a ring of dummies, one more dummy inside} -body {
    set p [places]
    set ring [concat [lindex $p 0] [lindex $p end] \
        [lmap r [lrange $p 1 end-1] {lindex $r 0}] [lmap r [lrange $p 1 end-1] {lindex $r end}]]
    list [llength $p] [lsort -unique [lmap r $p {llength $r}]] [lsort -unique $ring] \
        [llength [lsearch -all -inline -not [concat {*}$p] dummy]] \
        [llength [lsearch -all [concat {*}$p] dummy]]
} -result {6 10 dummy 31 29}

test trim-3 {bits 1 to 4 have their centroid in the middle of the array, bit 0 half a place off} -body {
    set sum [dict create]
    set r 0
    foreach row [places] {
        set c 0
        foreach u $row {
            if {[regexp {^XC([0-9])_} $u - b]} {
                dict lappend sum $b [list $r $c]
            }
            incr c
        }
        incr r
    }
    set out {}
    foreach b {0 1 2 3 4} {
        set pl [dict get $sum $b]
        set n [llength $pl]
        set rc [expr {[tcl::mathop::+ {*}[lmap p $pl {lindex $p 0}]] / double($n)}]
        set cc [expr {[tcl::mathop::+ {*}[lmap p $pl {lindex $p 1}]] / double($n)}]
        lappend out "$b: $n at $rc $cc"
    }
    set out
} -result {{0: 1 at 2.0 5.0} {1: 2 at 2.5 4.5} {2: 4 at 2.5 4.5} {3: 8 at 2.5 4.5} {4: 16 at 2.5 4.5}}

test trim-4 {each place and its mirror about the middle hold the same bit} -body {
    set m $trim::map
    set bad {}
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 8} {incr c} {
            set a [lindex $m $r $c]
            set b [lindex $m [expr {3 - $r}] [expr {7 - $c}]]
            if {$a ne $b && !("$a$b" in {0d d0})} {lappend bad "($r,$c)=$a ([expr {3-$r}],[expr {7-$c}])=$b"}
        }
    }
    set bad
} -result {}

cleanupTests
if {$::tcltest::numTests(Failed)} {exit 1}
