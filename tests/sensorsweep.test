# sensorsweep.test -- tcltest cases of scripts/sensorsweep.tcl, the record of the gain bench over
# the sensor envelope (make sensor-sweep). Its inputs are written by the cases themselves into
# the test's temporary folder: run folders as `signoff sim --out DIR` leaves them
# (DIR/spec/gain/RUN/ with run.sp, run.log and post.log), cut down to the lines the script reads.
# Run by tests/all.tcl.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sensorsweep.tcl]

# Writes one run folder under DIR/spec/gain for CORNER and the point (SPICE numbers as signoff
# writes them); POST is post.log's text ("" for none), STOP a line for run.log ("" for none).
proc run_folder {dir corner fclk rlead cmass celec post {stop ""}} {
    set name [join [list $corner celec $celec cmass $cmass fclk $fclk rlead $rlead] _]
    set d [file join $dir spec gain $name]
    file mkdir $d
    set f [open [file join $d run.sp] w]
    puts $f "* run at tt\n.param rlead = 0\n.param cmass = 0\n.param celec = 0\n.tran 100n 1u"
    puts $f ".param vdd=1.2\n.param fclk=$fclk\n.param celec=$celec\n.param cmass=$cmass\n.param rlead=$rlead\n.end"
    close $f
    set f [open [file join $d run.log] w]
    puts $f "Circuit: * run at tt"
    if {$stop ne ""} {puts $f $stop}
    close $f
    if {$post ne ""} {
        set f [open [file join $d post.log] w]
        puts -nonewline $f $post
        close $f
    }
}

# A whole cube at CORNER and 100 kHz: the gain error grows by 0.02 % a kohm-step, 0.1 % a pF on
# the mass and WORSTE on the electrodes' step; EXCEPT, a list of point keys "rlead cmass celec",
# gets a stop instead.
proc cube {dir corner {worste 0.0} {except {}}} {
    foreach r {0.0 10k} {
        foreach m {0.0 5p} {
            foreach e {0.0 2p} {
                set err [expr {-1.2 - ($r eq "10k" ? 0.02 : 0) - ($m eq "5p" ? 0.5 : 0) - ($e eq "2p" ? $worste : 0)}]
                set post [format "err_pos_pct = %.4f\nerr_neg_pct = %.4f\nvzero_mv = -0.5\nvpos_mv = 30\n" $err [expr {$err - 0.03}]]
                if {"$r $m $e" in $except} {
                    run_folder $dir $corner 100000.0 $r $m $e "" "doAnalyses: TRAN:  Timestep too small; time = 5.19e-06"
                } else {
                    run_folder $dir $corner 100000.0 $r $m $e $post
                }
            }
        }
    }
}

proc fresh {name} {
    set d [file join [temporaryDirectory] sensorsweep $name]
    file delete -force $d
    file mkdir $d
    return $d
}

proc record_of {dirs corners} {
    # the record's folder is removed again by the case's cleanup (cleanupTests lists what is left)
    set out [file join [temporaryDirectory] sensor_sweep.txt]
    file delete -force $out
    sensorsweep::main [list -out $out -command test -commit abc -started now -status 0 \
        -corners $corners -fclks 100e3 {*}$dirs]
    set f [open $out]
    set text [read $f]
    close $f
    return $text
}

test number-suffixes {SPICE numbers as signoff writes them} -body {
    lmap t {0 0.0 10k 5p 2p 100000.0 100e3 1meg} {format %.6g [sensorsweep::number $t]}
} -result {0 0 10000 5e-12 2e-12 100000 100000 1e+06}

test number-garbled {a word is not a number} -body {
    sensorsweep::number 10kohm
} -returnCodes error -match glob -result {not a number*}

test params-last-wins {the deck's last .param of a name is the one ngspice uses} -body {
    set d [fresh params]
    run_folder $d typ 100000.0 10k 5p 0.0 "err_pos_pct = 1\nerr_neg_pct = 1\nvzero_mv = 0\n"
    set p [sensorsweep::params [lindex [glob -directory [file join $d spec gain] *] 0]/run.sp]
    list [dict get $p rlead] [dict get $p cmass] [dict get $p celec]
} -result {10k 5p 0.0}

test far-corner-worst {a complete cube whose far corner is the worst} -body {
    set d [fresh far]
    cube $d typ 0.01
    set text [record_of [list $d] typ]
    list [regexp {worst: typ 100 kHz: worst at rlead 10 kohm, cmass 5 pF, celec 2 pF \(\|error\| 1\.760 %\), the far corner} $text] \
        [regexp {is the worst point at every corner and clock} $text] \
        [regexp -line {^10k\s+5p\s+2p\s+-1\.730\s+-1\.760\s+-0\.530\s+-0\.530} $text]
} -result {1 1 1}

test other-corner-worst {a cube where the electrodes' capacitance helps: not the far corner} -body {
    set d [fresh other]
    cube $d typ -0.01
    set text [record_of [list $d] typ]
    list [regexp {worst at rlead 10 kohm, cmass 5 pF, celec 0 pF .*not the far corner} $text] \
        [regexp {is NOT the worst point everywhere} $text]
} -result {1 1}

test stopped-run {a stopped run is named and the sweep is incomplete} -body {
    set d [fresh stopped]
    cube $d typ 0.01 {{10k 5p 2p}}
    set text [record_of [list $d] typ]
    list [regexp -line {^10k\s+5p\s+2p\s+stopped: doAnalyses: TRAN:  Timestep too small} $text] \
        [regexp {The sweep is incomplete} $text]
} -result {1 1}

test two-dirs {one folder a corner} -body {
    set a [fresh typ]
    set b [fresh fast]
    cube $a typ 0.01
    cube $b fast 0.01
    set text [record_of [list $a $b] typ,fast]
    list [regexp {## typ, 100 kHz} $text] [regexp {## fast, 100 kHz} $text]
} -result {1 1}

test missing-point {a point with no folder: no record} -body {
    set d [fresh missing]
    cube $d typ 0.01
    file delete -force [file join $d spec gain typ_celec_2p_cmass_5p_fclk_100000.0_rlead_10k]
    record_of [list $d] typ
} -returnCodes error -match glob -result {no run folder for the point*}

test unexpected-folder {a folder that no point expects: no record} -body {
    set d [fresh unexpected]
    cube $d typ 0.01
    run_folder $d typ 100000.0 20k 0.0 0.0 "err_pos_pct = 1\nerr_neg_pct = 1\nvzero_mv = 0\n"
    record_of [list $d] typ
} -returnCodes error -match glob -result {*a run that no point of the sweep expects*}

test no-post {a finished run without post.log: no record} -body {
    set d [fresh nopost]
    cube $d typ 0.01
    file delete [file join $d spec gain typ_celec_0.0_cmass_0.0_fclk_100000.0_rlead_0.0 post.log]
    record_of [list $d] typ
} -returnCodes error -match glob -result {*ngspice finished but there is no post.log}

test post-without-figure {a post.log without vzero_mv: no record} -body {
    set d [fresh nofig]
    cube $d typ 0.01
    set f [open [file join $d spec gain typ_celec_0.0_cmass_0.0_fclk_100000.0_rlead_0.0 post.log] w]
    puts $f "err_pos_pct = -1\nerr_neg_pct = -1"
    close $f
    record_of [list $d] typ
} -returnCodes error -match glob -result {*post.log: no vzero_mv}

test failed-record-keeps-file {a record that cannot be written leaves the old file} -body {
    set d [fresh keep]
    set out [file join [temporaryDirectory] kept.txt]
    set f [open $out w]
    puts -nonewline $f "old record"
    close $f
    catch {sensorsweep::main [list -out $out -command test -commit abc -started now -status 0 \
        -corners typ -fclks 100e3 $d]}
    set f [open $out]
    set t [read $f]
    close $f
    file delete $out
    set t
} -result {old record}

file delete -force [file join [temporaryDirectory] sensorsweep] [file join [temporaryDirectory] sensor_sweep.txt]
cleanupTests
