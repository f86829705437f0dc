#!/usr/bin/env tclsh
# sensorsweep.tcl -- the record of the gain bench over the sensor envelope (make sensor-sweep:
# runs/sensor_sweep.txt), from signoff's run folders.
#
#   tclsh scripts/sensorsweep.tcl -out FILE -command TEXT -commit HASH -started TEXT
#       -status TEXT -corners C[,C...] -fclks F[,F...] DIR [DIR ...]
#
# Each DIR is the --out folder of one `signoff sim signoff/rocap.toml gain --corner C --at vdd=V
# --at fclk=... --at rlead=0,10k --at cmass=0,5p --at celec=0,2p` (one a corner, each at its own
# supply, so that the rows' 1.08 V points are not run): one run folder a point under DIR/spec/gain/,
# named CORNER_..., each with run.sp (the deck with signoff's .param lines at its end), run.log
# and, for a run that ngspice finished, post.log (scripts/post.tcl gain: err_pos_pct = X,
# err_neg_pct = X, vzero_mv = X, ...). The envelope's eight corners are expected at every
# corner of -corners and clock of -fclks: rlead 0 or 10 kohm, cmass 0 or 5 pF, celec 0 or 2 pF.
#
# For each corner and clock the record gives every envelope point's err_pos_pct, err_neg_pct and
# vzero_mv, their change from the nominal point (all three 0), and names the worst point: the
# one with the largest |err_pos_pct| or |err_neg_pct|. Its last line says whether the worst point
# is the envelope's far corner (10 kohm, 5 pF, 2 pF) everywhere, which the gain rows *_env of
# signoff/rocap.toml simulate. A run that stopped is named with its log's stop line and counts
# as unread: the last line then says the sweep is incomplete.
#
# The script writes nothing and exits 1 with the reason on stderr when an input cannot be read:
# an expected point with no folder, a folder that no point expects, a missing run.sp or run.log,
# a finished run (no stop in its log) with no post.log or a post.log without the three figures.
# The record goes to FILE.tmp first and replaces FILE only once written whole.

package require Tcl 8.6

namespace eval sensorsweep {
    variable envelope {
        rlead {0 10e3}
        cmass {0 5e-12}
        celec {0 2e-12}
    }
}

# A SPICE number (10k, 5p, 0.0, 1e-12) as a double; an error for anything else.
proc sensorsweep::number {text} {
    set t [string tolower [string trim $text]]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $t -> mant suffix]} {
        error "not a number: '$text'"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} $suffix]
    return [expr {double($mant) * $scale}]
}

# The parameters of a run from its deck: the last .param line of each name wins, as in ngspice.
proc sensorsweep::params {runsp} {
    set f [open $runsp]
    set text [read $f]
    close $f
    set out [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> rest]} continue
        foreach {-> name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $rest] {
            dict set out [string tolower $name] $value
        }
    }
    return $out
}

# A run folder read: dict with state (completed or stopped), reason, and the figures.
proc sensorsweep::readrun {dir} {
    foreach f {run.sp run.log} {
        if {![file exists [file join $dir $f]]} {error "$dir: no $f"}
    }
    set p [params [file join $dir run.sp]]
    set point [dict create]
    foreach name {rlead cmass celec fclk} {
        if {![dict exists $p $name]} {error "$dir/run.sp: no .param $name"}
        dict set point $name [number [dict get $p $name]]
    }
    set f [open [file join $dir run.log]]
    set log [read $f]
    close $f
    set stop ""
    foreach line [split $log \n] {
        if {[regexp -nocase {timestep too small|^\s*error:|fatal} $line]} {
            set stop [string trim $line]
            break
        }
    }
    set post [file join $dir post.log]
    if {$stop ne ""} {
        return [dict create point $point state stopped reason $stop]
    }
    if {![file exists $post]} {error "$dir: ngspice finished but there is no post.log"}
    set f [open $post]
    set text [read $f]
    close $f
    set figs [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(err_pos_pct|err_neg_pct|vzero_mv)\s*=\s*(\S+)\s*$} $line -> n v]} {
            dict set figs $n [number $v]
        }
    }
    foreach n {err_pos_pct err_neg_pct vzero_mv} {
        if {![dict exists $figs $n]} {error "$dir/post.log: no $n"}
    }
    return [dict create point $point state completed figures $figs]
}

proc sensorsweep::key {corner fclk rlead cmass celec} {
    return [format {%s %.6g %.6g %.6g %.6g} $corner $fclk $rlead $cmass $celec]
}

# Reads every folder of DIR/spec/gain and checks it against the expected points. Returns a dict
# key -> run (readrun's dict with corner added).
proc sensorsweep::collect {dirs corners fclks} {
    variable envelope
    set want [dict create]
    foreach c $corners {
        foreach fc $fclks {
            foreach r [dict get $envelope rlead] {
                foreach m [dict get $envelope cmass] {
                    foreach e [dict get $envelope celec] {
                        dict set want [key $c $fc $r $m $e] 1
                    }
                }
            }
        }
    }
    set runs [dict create]
    set folders {}
    foreach dir $dirs {
        set base [file join $dir spec gain]
        if {![file isdirectory $base]} {error "$base: no such folder"}
        lappend folders {*}[lsort [glob -nocomplain -type d -directory $base *]]
    }
    foreach d $folders {
        set corner [lindex [split [file tail $d] _] 0]
        set run [readrun $d]
        set p [dict get $run point]
        set k [key $corner [dict get $p fclk] [dict get $p rlead] [dict get $p cmass] [dict get $p celec]]
        if {![dict exists $want $k]} {error "$d: a run that no point of the sweep expects ($k)"}
        if {[dict exists $runs $k]} {error "$d: a second run of the point $k"}
        dict set run corner $corner
        dict set runs $k $run
    }
    dict for {k -} $want {
        if {![dict exists $runs $k]} {error "no run folder for the point $k under [join $dirs {, }]"}
    }
    return $runs
}

# The record's text.
proc sensorsweep::record {runs corners fclks header} {
    variable envelope
    set out [list $header]
    set far [list [lindex [dict get $envelope rlead] end] [lindex [dict get $envelope cmass] end] \
        [lindex [dict get $envelope celec] end]]
    set allfar 1
    set unread 0
    set worstlines {}
    foreach fc $fclks {
        foreach c $corners {
            lappend out "" [format {## %s, %g kHz} $c [expr {$fc / 1e3}]] ""
            lappend out [format {%-8s %-6s %-6s %-10s %-10s %-8s %-8s %-9s %-9s %s} \
                rlead cmass celec err_pos_% err_neg_% d_pos_% d_neg_% vzero_mV d_vzero state]
            set nom [dict get $runs [key $c $fc 0 0 0]]
            set worst ""
            set worstv -1
            foreach r [dict get $envelope rlead] {
                foreach m [dict get $envelope cmass] {
                    foreach e [dict get $envelope celec] {
                        set run [dict get $runs [key $c $fc $r $m $e]]
                        set label [format {%-8s %-6s %-6s} [format %gk [expr {$r / 1e3}]] \
                            [format %gp [expr {$m * 1e12}]] [format %gp [expr {$e * 1e12}]]]
                        if {[dict get $run state] ne "completed"} {
                            lappend out "$label stopped: [dict get $run reason]"
                            set unread 1
                            continue
                        }
                        set fg [dict get $run figures]
                        if {[dict get $nom state] eq "completed"} {
                            set nf [dict get $nom figures]
                            set dp [format %+.3f [expr {[dict get $fg err_pos_pct] - [dict get $nf err_pos_pct]}]]
                            set dn [format %+.3f [expr {[dict get $fg err_neg_pct] - [dict get $nf err_neg_pct]}]]
                            set dz [format %+.3f [expr {[dict get $fg vzero_mv] - [dict get $nf vzero_mv]}]]
                        } else {
                            lassign {- - -} dp dn dz
                        }
                        lappend out [format {%s %-10.3f %-10.3f %-8s %-8s %-9.3f %-9s completed} $label \
                            [dict get $fg err_pos_pct] [dict get $fg err_neg_pct] $dp $dn \
                            [dict get $fg vzero_mv] $dz]
                        set v [expr {max(abs([dict get $fg err_pos_pct]), abs([dict get $fg err_neg_pct]))}]
                        if {$v > $worstv} {
                            set worstv $v
                            set worst [list $r $m $e]
                        }
                    }
                }
            }
            if {$worst eq ""} {
                lappend out "worst: none read"
                set allfar 0
                continue
            }
            lassign $worst r m e
            set isfar [expr {$r == [lindex $far 0] && $m == [lindex $far 1] && $e == [lindex $far 2]}]
            if {!$isfar} {set allfar 0}
            set w [format {%s %g kHz: worst at rlead %g kohm, cmass %g pF, celec %g pF (|error| %.3f %%)%s} \
                $c [expr {$fc / 1e3}] [expr {$r / 1e3}] [expr {$m * 1e12}] [expr {$e * 1e12}] $worstv \
                [expr {$isfar ? ", the far corner" : ", not the far corner"}]]
            lappend out "" "worst: $w"
            lappend worstlines $w
        }
    }
    lappend out "" "## Summary" ""
    foreach w $worstlines {lappend out "- $w"}
    if {$unread} {
        lappend out "" "The sweep is incomplete: a run stopped (above), so which point is worst is not shown everywhere."
    } elseif {$allfar} {
        lappend out "" "The far corner of the envelope (10 kohm, 5 pF, 2 pF) is the worst point at every corner and clock."
    } else {
        lappend out "" "The far corner of the envelope is NOT the worst point everywhere (above)."
    }
    return [join $out \n]\n
}

proc sensorsweep::main {argv} {
    set opts [dict create -status ""]
    set rest {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[string match -* $a]} {
            dict set opts $a [lindex $argv [incr i]]
        } else {
            lappend rest $a
        }
    }
    foreach k {-out -command -commit -started -corners -fclks} {
        if {![dict exists $opts $k]} {error "missing $k"}
    }
    if {[llength $rest] < 1} {error "give the run folders (signoff's --out, one a corner)"}
    set corners [split [dict get $opts -corners] ,]
    set fclks [lmap f [split [dict get $opts -fclks] ,] {number $f}]
    set runs [collect $rest $corners $fclks]
    set header [list "# The gain bench (tb/gain.sp) over the sensor envelope (tb/sensor.spice): generated by" \
        "# make sensor-sweep (mk/sensorsweep.mk, scripts/sensorsweep.tcl); do not edit." \
        "# Command: [dict get $opts -command]" \
        "# Commit: [dict get $opts -commit]; started [dict get $opts -started] UTC; signoff exited [dict get $opts -status]" \
        "# The drawn core as extracted, every other block its schematic; Cf = 4 pF, dC = 0, +100, -100 fF." \
        "# err_pos_% and err_neg_% as the rows gain_pos and gain_neg read them; d_* the change from the" \
        "# nominal point (the ideal sensor, rlead = cmass = celec = 0) at the same corner and clock."]
    set text [record $runs $corners $fclks [join $header \n]]
    set out [dict get $opts -out]
    set f [open $out.tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $out.tmp $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sensorsweep::main $argv} err]} {
        puts stderr "sensorsweep: $err"
        exit 1
    }
}
