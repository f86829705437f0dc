#!/usr/bin/env tclsh
# calargs.tcl MIS FCLK -- checks the arguments of `make cal` before any simulation starts.
#
#   MIS   C1 - C2 of the sensor at rest: a number of femtofarads with an optional f (230f, -170,
#         +12.5f), within -310..+310 fF, the trim array's range as the specification gives it.
#   FCLK  the clock: 100k (the specification's, the default) or 250k (its stretch clock).
#
# Prints the two as signoff's --at takes them (`mis=230f fclk=100e3`), or says on stderr what is
# wrong with them and exits 2.

namespace eval calargs {
    variable range 310
    variable clocks {100k 100e3 250k 250e3}
}

# The --at words for MIS and FCLK, or an error that says what is wrong.
proc calargs::check {mis fclk} {
    variable range
    variable clocks
    set m [string trim $mis]
    if {![regexp {^([+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+))[fF]?$} $m - number]} {
        error "MIS=$mis is not a number of femtofarads: give C1 - C2 as 230f, -170f or 25 (fF)"
    }
    if {abs($number) > $range} {
        error "MIS=$mis is outside -$range..+$range fF, the trim array's range"
    }
    set f [string tolower [string trim $fclk]]
    if {[dict exists $clocks $f]} {
        set f [dict get $clocks $f]
    } else {
        error "FCLK=$fclk is not a clock of the IP: 100k (the specification's) or 250k (its stretch clock)"
    }
    # ngspice reads 230f as 230e-15 F; a plain number gets its f here.
    return [list mis=[expr {$number + 0}]f fclk=$f]
}

# The command line, when run as a script (sourced, only the procedure is defined).
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: calargs.tcl MIS FCLK"
        exit 2
    }
    if {[catch {calargs::check {*}$argv} words]} {
        puts stderr "make cal: $words"
        exit 2
    }
    puts $words
    exit 0
}
