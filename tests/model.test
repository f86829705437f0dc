# model.test -- tcltest cases of scripts/model.tcl: how it reads a deck in (as signoff does with
# a deck bench), how it turns block-bench figures into the model's parameters, and what it
# writes for the model. Inputs: tests/cases/model/ (hand-written). Run by tests/all.tcl.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
source [file join $root scripts model.tcl]

proc near {a b tol} {
    if {[string is double -strict $a] && abs($a - $b) <= $tol} {return ok}
    return "got $a, want $b +- $tol"
}

# ---------------------------------------------------------------------------- inline

test inline-includes {includes are read in from the including file's folder; title, comments and .end go} -body {
    model::inline [file join $cases top.sp] {}
} -result [list {.subckt celly A B} {.subckt inner C D} {R2 C D 1} {.ends inner} {R3 A B 3k} \
    {.ends celly} {C9 n1 0 1p} {R9 n1 0 9k} {.subckt keep A B} {R1 A B 1k} {.ends keep} \
    {.subckt cellx A B} {R1 A B 2k} {.ends cellx} {X1 n1 0 keep} {X2 n1 0 cellx} {V1 n1 0 1}]

test inline-skip {the netlist's cells are dropped whole, nested subcircuits too; others stay} -body {
    model::inline [file join $cases top.sp] {cellx celly}
} -result [list {C9 n1 0 1p} {R9 n1 0 9k} {.subckt keep A B} {R1 A B 1k} {.ends keep} \
    {X1 n1 0 keep} {X2 n1 0 cellx} {V1 n1 0 1}]

test inline-missing {a missing include fails} -body {
    model::inline [file join $cases nothere.sp] {}
} -returnCodes error -match glob -result {compose: no file *nothere.sp}

test inline-lib {a deck's own .lib fails: the corner's header loads the models} -body {
    model::inline [file join $cases withlib.sp] {}
} -returnCodes error -match glob -result {*has a .lib of its own*}

# ---------------------------------------------------------------------------- parameters

# Figures of the block benches, typed in: Cf 4.0 pF, charge amplifier 0.2 % short, node A
# 1 % short, held value keeping 1/9 after one sample, +0.4 mV offset; trim bits of 10, 20, 40,
# 80, 160 fF at Vp = 0.6 V.
set fig [dict create cf4 4.0e-12 cinn4 4.03e-12 cf2 2.0e-12 cf1 1.0e-12 \
    q0 6.0e-15 q1 12.0e-15 q2 24.0e-15 q3 48.0e-15 q4 96.0e-15 qpos 186.0e-15 qneg -189.72e-15 \
    cmass 0.31e-12 gbuf 0.9995 vosb_v 0 tau 7.4e-6 f3 21.5e3 gdc 1]
# core: span_o = 4 * 100 fF * 0.6 V / 4 pF * 0.998 = 59.88 mV about 0; held 0.99 of it + 0.4 mV
set so [expr {4 * 100e-15 * 0.6 / 4e-12 * 0.998}]
set sh [expr {$so * 0.99}]
dict set fig vopos [expr {$so / 2}]
dict set fig voneg [expr {-$so / 2}]
dict set fig vhpos [expr {$sh / 2 + 0.4e-3}]
dict set fig vhneg [expr {-$sh / 2 + 0.4e-3}]
# one period after the step from vhpos to vhneg, 1/9 of the old value is left
dict set fig h1 [expr {[dict get $fig vhneg] + ([dict get $fig vhpos] - [dict get $fig vhneg]) / 9.0}]

test parameters-core {finite-gain error, CDS path gain, memory and offset from the core bench} -body {
    set m [model::parameters $fig]
    list [near [dict get $m EPS4] 0.002 1e-9] [near [dict get $m GA] 0.99 1e-9] \
        [near [dict get $m MEM] [expr {1 / 9.0}] 1e-9] [near [dict get $m VOS] 0.4e-3 1e-12]
} -result {ok ok ok ok}

test parameters-trim {bit weights are charge over Vp; the negative sign's weight against the positive's} -body {
    set m [model::parameters $fig]
    list [near [dict get $m W0] 10e-15 1e-21] [near [dict get $m W4] 160e-15 1e-21] \
        [near [dict get $m RNEG] -1.02 1e-9]
} -result {ok ok ok}

test parameters-cin {the summing node besides Cf: sensor 11 pF, trim array, feedback parasitics} -body {
    near [dict get [model::parameters $fig] CIN] [expr {11e-12 + 0.31e-12 + 0.03e-12}] 1e-18
} -result ok

test parameters-rest {Cf, buffer and filter pass through} -body {
    set m [model::parameters $fig]
    lmap k {CF4 CF1 GBUF TAU VP} {expr {double([dict get $m $k])}}
} -result {4e-12 1e-12 0.9995 7.4e-6 0.6}

test parameters-sign {an output that does not follow dC fails} -body {
    set bad $fig
    dict set bad vopos [dict get $fig voneg]
    dict set bad voneg [dict get $fig vopos]
    model::parameters $bad
} -returnCodes error -match glob -result {core bench: the outputs do not follow dC*}

test parameters-notrim {a trim array that moves no charge at code 31 fails} -body {
    set bad $fig
    dict set bad qpos 0
    model::parameters $bad
} -returnCodes error -result {trim bench: code 31 with T5 = 1 moves no charge}

test parameters-samecf {a Cf code that read the previous code's value fails} -body {
    set bad $fig
    dict set bad cf1 [dict get $fig cf2]
    model::parameters $bad
} -returnCodes error -match glob -result {feedback bench: cf1 = * not about 0.25 of it}

test parameters-samebit {a trim bit that repeated the previous bit's charge fails} -body {
    set bad $fig
    dict set bad q3 [dict get $fig q2]
    model::parameters $bad
} -returnCodes error -match glob -result {trim bench: bit 3 moves *}

test parameters-partial {benches not run leave their parameters out (the model's defaults)} -body {
    lsort [dict keys [model::parameters [dict filter $fig key cf* cinn4 q* cmass]]]
} -result {CF1 CF2 CF4 CIN RNEG VP W0 W1 W2 W3 W4}

# ---------------------------------------------------------------------------- params.svh

test write-params {params.svh defines ROCAP_PARAMS with every parameter} -body {
    set dir [file join [temporaryDirectory] params]
    file mkdir $dir
    model::write_params $dir [dict create VP 0.6 CF4 4e-12] "test"
    set fd [open [file join $dir params.svh]]
    set text [read $fd]
    close $fd
    lindex [split [string trim $text] \n] end
} -cleanup {
    file delete -force [file join [temporaryDirectory] params]
} -result {`define ROCAP_PARAMS #(.VP(6.0000000000e-01), .CF4(4.0000000000e-12))}

# ---------------------------------------------------------------------------- printed

test printed-figures {name = number lines of a given pattern; others ignored} -body {
    model::printed "cal_cases = 621\ncal_failures = 0\nsine_amp_mv = 119.99\nFAIL mis = 3 fF" cal_*
} -result {cal_cases 621.0 cal_failures 0.0}

test printed-garbled {a figure that is not a number fails} -body {
    model::printed "cal_failures = nan" cal_*
} -returnCodes error -match glob -result {*is not a number}

cleanupTests
