#!/usr/bin/env tclsh
# post.tcl BENCH -- figures of one run of a transient bench, printed as `name = number`.
#
# Run after each run of a deck, from the project's root, with the run folder in
# $SIGNOFF_DIR and the clock in $SIGNOFF_FCLK (and the supply in $SIGNOFF_VDD for the
# calibration benches). Reads $SIGNOFF_DIR/BENCH.dat (wrdata: time, vd, dcs, and done, rstn
# for calibration) and $SIGNOFF_DIR/run.log (cf_eff, vp as `name = number`; if the log prints
# `tstop = T`, the data must reach T). Every mean is over whole clock periods, after the
# first periods of each dcs step (post::log_settings: `skip_periods = N` after a step, and
# `settle_periods = N` at the start of a segment that begins with the data, the power-up). Exits
# non-zero, with the reason on stderr, when anything is missing or garbled.
#
#   gain       err_pos_pct err_neg_pct vzero_mv vpos_mv vneg_mv   dcs at 0, +100f, -100f
#   linearity  inl_pct gain_err_pct repeat_pct                   nine levels of dcs, then the
#                                                                first again; fails when the
#                                                                return misses it by > 0.1 % FS
#   offset     vout_mv                                           dcs held at 0
#   cal        periods residual_mv                               rstn release to done
#   main       periods err_pct vpos_mv vneg_mv                   cal, then dcs at +-100f; and
#              err_cf2_pct vpos_cf2_mv vneg_cf2_mv               the same after tcf (Cf = 2 pF)

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval post {
    # Periods left out after each dcs step (and after done), unless the deck's log prints
    # `skip_periods = N`: a deck whose output filter settles slowly asks for more.
    variable skip 3
    variable dc 100e-15     ;# the gain and main benches' step of delta-C
    variable tol 1e-16      ;# a dcs segment matches a level within 0.1 fF
    variable repeat_max 0.1 ;# linearity: the return level repeats the first within 0.1 % FS
}

proc post::env {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Figures are kept until the bench is done, so that a failure prints none.
proc post::figure {name value} {
    variable figures
    lappend figures [format "%s = %.8g" $name $value]
}

# cf_eff and vp from the log, into the caller's variables of those names.
proc post::params {logfile} {
    set p [rocap::read_log $logfile {cf_eff vp}]
    dict for {name value} $p {
        if {$value <= 0} {error "$name = $value in $logfile; it must be positive"}
    }
    uplevel 1 [list set cf_eff [dict get $p cf_eff]]
    uplevel 1 [list set vp [dict get $p vp]]
}

# The one segment of SEGS whose value is LEVEL (within tol); WHAT names it in messages.
proc post::level {segs level what} {
    variable tol
    set found {}
    foreach seg $segs {
        if {abs([lindex $seg 0] - $level) <= $tol} {lappend found $seg}
    }
    if {[llength $found] == 0} {error "no dcs segment at $level F$what"}
    if {[llength $found] > 1} {error "[llength $found] dcs segments at $level F$what; expected one"}
    return [lindex $found 0]
}

# The ten levels of the linearity bench, as segments {value t_start t_end}: nine distinct levels
# of dcs, then the first again. The deck may hold dcs at its first level from t = 0 (through the
# supply ramp and the periods before the first level), or at another value before it: that
# segment is left out. The first level is then taken as long as the others (the shortest of
# levels 2 to 9), ending where it ends, so that every level is read at the same place after its
# start.
proc post::staircase {segs period} {
    variable tol
    set n [llength $segs]
    if {$n != 10 && $n != 11} {
        error "$n dcs segments: the linearity bench holds ten levels (nine, then the first again),\
            after at most one segment before them"
    }
    set levels [lrange $segs end-9 end]
    set length Inf
    foreach seg [lrange $levels 1 8] {
        lassign $seg - ts te
        set length [expr {min($length, $te - $ts)}]
    }
    lassign [lindex $levels 0] v1 ts1 te1
    if {$te1 - $ts1 < $length * (1 - 1e-6)} {
        error [format "the first level lasts %.6g s, less than the others' %.6g s" [expr {$te1 - $ts1}] $length]
    }
    lset levels 0 [list $v1 [expr {max($ts1, $te1 - $length)}] $te1]
    set values [lmap seg [lrange $levels 0 8] {lindex $seg 0}]
    if {[llength [lsort -unique -real $values]] != 9} {
        error "the first nine levels of dcs ([join $values {, }]) are not nine distinct values"
    }
    set v10 [lindex $levels 9 0]
    if {abs($v10 - $v1) > $tol} {
        error [format "the tenth level of dcs is %g F, not the first level's %g F" $v10 $v1]
    }
    return [list $levels]
}

# The main bench's span error of the +DC and -DC levels among SEGS: {err_pct v(+DC) v(-DC)}.
proc post::span {data segs period skip vp cf what} {
    variable dc
    set sp [level $segs $dc $what]
    set sn [level $segs [expr {-$dc}] $what]
    set vpos [rocap::settled $data vd $sp $period $skip]
    set vneg [rocap::settled $data vd $sn $period $skip]
    # Half the step between the two levels: the span is against 4 * DC * VP / CF.
    set step [expr {([lindex $sp 0] - [lindex $sn 0]) / 2}]
    return [list [rocap::span_error $vpos $vneg $step $vp $cf] $vpos $vneg]
}

# Release and done times of a calibration run, and its periods.
proc post::calibration {data period} {
    set vdd [rocap::number [env SIGNOFF_VDD] SIGNOFF_VDD]
    set release [rocap::crossing $data rstn [expr {$vdd / 2}] -rising]
    set done [rocap::crossing $data done [expr {$vdd / 2}] -after $release -rising]
    figure periods [rocap::periods $release $done $period]
    return $done
}

# The periods to skip after each step, the periods to skip at the start of a segment that
# begins with the data (the power-up), and the -until option for read_data, from the deck's log:
# `skip_periods = N` (else post::skip), `settle_periods = N` (else the same as skip) and
# `tstop = T` (the data must reach T).
proc post::log_settings {logfile} {
    variable skip
    set fd [open $logfile]
    set log [read $fd]
    close $fd
    set counts [dict create skip_periods $skip]
    foreach name {skip_periods settle_periods} {
        if {[regexp -line -nocase "^\\s*${name}\\s*=" $log]} {
            set n [dict get [rocap::read_log $logfile $name] $name]
            if {$n != int($n) || $n < 0} {error "$name = $n in $logfile: a whole number is needed"}
            dict set counts $name [expr {int($n)}]
        }
    }
    if {![dict exists $counts settle_periods]} {dict set counts settle_periods [dict get $counts skip_periods]}
    set until {}
    if {[regexp -line -nocase {^\s*tstop\s*=} $log]} {
        set until [list -until [dict get [rocap::read_log $logfile tstop] tstop]]
    }
    return [list [dict get $counts skip_periods] [dict get $counts settle_periods] $until]
}

# The periods to skip in SEG: SETTLE for a segment that begins with the data (the power-up,
# where the bias, the CMFB and the CDS memory settle), else SKIP.
proc post::skip_in {data seg skip settle} {
    set t0 [lindex [dict get $data time] 0]
    return [expr {[lindex $seg 1] <= $t0 ? max($skip, $settle) : $skip}]
}

proc post::run {bench} {
    variable skip
    variable dc
    variable repeat_max
    variable figures {}
    if {$bench ni {gain linearity offset cal main}} {
        error "unknown bench \"$bench\" (gain, linearity, offset, cal, main)"
    }
    set dir [env SIGNOFF_DIR]
    set fclk [rocap::number [env SIGNOFF_FCLK] SIGNOFF_FCLK]
    if {$fclk <= 0} {error "SIGNOFF_FCLK must be positive"}
    set period [expr {1.0 / $fclk}]
    set logfile [file join $dir run.log]
    if {![file isfile $logfile]} {error "no log $logfile"}
    set fd [open $logfile]
    set log [read $fd]
    close $fd
    if {[regexp -line {^\s*(Error|ERROR|Fatal)\y.*|.*Timestep too small.*|.*simulation\(s\) aborted.*} $log line]} {
        error "$logfile reports a failed run: [string trim $line]"
    }
    lassign [post::log_settings $logfile] skip settle until
    set data [rocap::read_data [file join $dir $bench.dat] {*}$until]
    foreach vec {vd dcs} {
        if {![dict exists $data $vec]} {error "$bench.dat has no vector $vec"}
    }
    set segs [rocap::segments $data dcs]
    switch -- $bench {
        gain {
            params $logfile
            set s0 [level $segs 0.0 ""]
            set sp [level $segs $dc ""]
            set sn [level $segs [expr {-$dc}] ""]
            set vzero [rocap::settled $data vd $s0 $period [skip_in $data $s0 $skip $settle]]
            set vpos [rocap::settled $data vd $sp $period [skip_in $data $sp $skip $settle]]
            set vneg [rocap::settled $data vd $sn $period [skip_in $data $sn $skip $settle]]
            figure err_pos_pct [rocap::gain_error $vpos $vzero [lindex $sp 0] $vp $cf_eff]
            figure err_neg_pct [rocap::gain_error $vneg $vzero [lindex $sn 0] $vp $cf_eff]
            figure vzero_mv [expr {1e3 * $vzero}]
            figure vpos_mv [expr {1e3 * $vpos}]
            figure vneg_mv [expr {1e3 * $vneg}]
        }
        linearity {
            params $logfile
            lassign [staircase $segs $period] levels
            set xs {}
            set ys {}
            foreach seg [lrange $levels 0 8] {
                lappend xs [lindex $seg 0]
                lappend ys [rocap::settled $data vd $seg $period $skip]
            }
            # The return to the first level must repeat it within 0.1 % FS; if it does not, the
            # levels were read before the output settled and the nonlinearity is not trusted.
            set vlast [rocap::settled $data vd [lindex $levels 9] $period $skip]
            set repeat [expr {100.0 * ($vlast - [lindex $ys 0]) / [rocap::full_scale $xs $ys]}]
            if {abs($repeat) > $repeat_max} {
                error [format "the return to the first level misses it: repeat_pct = %.4g (|limit| %g %% FS):\
                    the levels are not settled, so no inl_pct is given" $repeat $repeat_max]
            }
            figure inl_pct [rocap::inl_pct $xs $ys]
            # Slope of the least-squares line against the ideal 2*VP/CF.
            set slope [lindex [rocap::line $xs $ys] 0]
            figure gain_err_pct [expr {($slope / (2.0 * $vp / $cf_eff) - 1.0) * 100.0}]
            figure repeat_pct $repeat
        }
        offset {
            if {[llength $segs] != 1} {error "[llength $segs] dcs segments; the offset bench holds dcs at 0"}
            set seg [lindex $segs end]
            if {abs([lindex $seg 0]) > 1e-18} {error "dcs is [lindex $seg 0] F; the offset bench holds it at 0"}
            figure vout_mv [expr {1e3 * [rocap::settled $data vd $seg $period [skip_in $data $seg $skip $settle]]}]
        }
        cal {
            set done [calibration $data $period]
            if {![llength $segs]} {error "dcs holds no segment"}
            lassign [lindex $segs end] - ts te
            set start [expr {max($ts, $done) + $skip * $period}]
            set whole [expr {int(floor(($te - $start) / $period + 1e-6))}]
            if {$whole < 2} {
                error "[format {%d whole period(s) after done + %d periods (from %.6g s, data to %.6g s); 2 needed} $whole $skip $start $te]"
            }
            set end [expr {min($start + $whole * $period, $te)}]
            figure residual_mv [expr {1e3 * [rocap::mean $data vd $start $end]}]
        }
        main {
            params $logfile
            set done [calibration $data $period]
            # A deck that moves Cf to 2 pF at tcf prints tcf and cf2_eff: the levels that start
            # after tcf are read against cf2_eff, the ones before it against cf_eff.
            set tcf Inf
            if {[regexp -line -nocase {^\s*tcf\s*=} $log]} {
                set p [rocap::read_log $logfile {tcf cf2_eff}]
                set tcf [dict get $p tcf]
                set cf2_eff [dict get $p cf2_eff]
                if {$tcf <= $done || $cf2_eff <= 0} {
                    error "tcf = $tcf s, cf2_eff = $cf2_eff F in $logfile: tcf must follow done ($done s), cf2_eff be positive"
                }
            }
            set after {}
            set later {}
            foreach seg $segs {
                if {[lindex $seg 1] >= $tcf} {
                    lappend later $seg
                } elseif {[lindex $seg 1] >= $done} {
                    lappend after $seg
                }
            }
            lassign [span $data $after $period $skip $vp $cf_eff " after done"] err vpos vneg
            figure err_pct $err
            figure vpos_mv [expr {1e3 * $vpos}]
            figure vneg_mv [expr {1e3 * $vneg}]
            if {$tcf < Inf} {
                lassign [span $data $later $period $skip $vp $cf2_eff " after tcf"] err vpos vneg
                figure err_cf2_pct $err
                figure vpos_cf2_mv [expr {1e3 * $vpos}]
                figure vneg_cf2_mv [expr {1e3 * $vneg}]
            }
        }
    }
    puts [join $figures \n]
}

# The command line, when run as a script (sourced, only the procedures are defined).
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: post.tcl gain|linearity|offset|cal|main"
        exit 2
    }
    if {[catch {post::run [lindex $argv 0]} message]} {
        puts stderr "post [lindex $argv 0]: $message"
        exit 1
    }
    exit 0
}
