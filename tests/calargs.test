# calargs.test -- tcltest cases of scripts/calargs.tcl, the argument check of `make cal`.
# Run by tests/all.tcl.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts calargs.tcl]

test calargs-f {a number with f, at the default clock} -body {
    calargs::check 230f 100k
} -result {mis=230f fclk=100e3}

test calargs-plain-negative {a plain negative number is femtofarads too} -body {
    calargs::check -170 100k
} -result {mis=-170f fclk=100e3}

test calargs-fraction {a fraction, a plus sign and a capital F} -body {
    calargs::check +12.5F 250k
} -result {mis=12.5f fclk=250e3}

test calargs-ends {the trim range's ends are taken} -body {
    list [calargs::check 310f 100k] [calargs::check -310 100k]
} -result {{mis=310f fclk=100e3} {mis=-310f fclk=100e3}}

test calargs-text {a word is refused, with what to give} -body {
    calargs::check abc 100k
} -returnCodes error -result {MIS=abc is not a number of femtofarads: give C1 - C2 as 230f, -170f or 25 (fF)}

test calargs-farads {a value in farads is refused, not read as 2.3e-13 fF} -body {
    calargs::check 2.3e-13 100k
} -returnCodes error -match glob -result {MIS=2.3e-13 is not a number of femtofarads*}

test calargs-other-unit {another unit (p) is refused} -body {
    calargs::check 0.23p 100k
} -returnCodes error -match glob -result {MIS=0.23p is not a number*}

test calargs-range {beyond the trim range, either sign} -body {
    list [catch {calargs::check 311f 100k} a] $a [catch {calargs::check -400 100k} b] $b
} -result {1 {MIS=311f is outside -310..+310 fF, the trim array's range} 1 {MIS=-400 is outside -310..+310 fF, the trim array's range}}

test calargs-empty {an empty MIS is refused} -body {
    calargs::check {} 100k
} -returnCodes error -match glob -result {MIS= is not a number*}

test calargs-clock {only the two clocks of the IP} -body {
    calargs::check 230f 200k
} -returnCodes error -result {FCLK=200k is not a clock of the IP: 100k (the specification's) or 250k (its stretch clock)}

test calargs-script {the command line prints the words, or exits 2 with the reason} -body {
    set ok [exec [info nameofexecutable] [file join $root scripts calargs.tcl] -170f 250k]
    set status [catch {exec [info nameofexecutable] [file join $root scripts calargs.tcl] abc 100k} out]
    list $ok $status [string match "make cal: MIS=abc is not*" $out]
} -result {{mis=-170f fclk=250e3} 1 1}

cleanupTests
