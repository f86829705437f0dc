#!/usr/bin/env tclsh
# model.tcl -- the real-number model's parameters from block benches, and the model's runs.
#
#   tclsh scripts/model.tcl bench      the command bench "model" of signoff/rocap.toml
#   tclsh scripts/model.tcl trimcal    the command bench "trimcal" of signoff/rocap.toml
#   tclsh scripts/model.tcl records OUT DIR...   make model: the records of runs/model.txt
#
# bench: at the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR),
# runs the block benches of tb/model/ (cf, trim, buf, lpf: AC, DC and short transients; core: an
# 18-period transient of the drawn core with the blocks it needs), turns their figures into the
# model's parameters (params.svh, model/rocap_model.sv's equations), and runs the transistor
# gain bench tb/gain.sp at the same corner beside them. The model then runs the gain bench's
# schedule (model/rocap_model_tb.sv +mode=gain), and scripts/post.tcl measures both data files
# the same way. Prints, as `name = number`:
#   gain_diff_pct      the larger in size of gain_diff_pos_pct and gain_diff_neg_pct
#   gain_diff_pos_pct  100 * ((Vpos - V0) model / (Vpos - V0) transistors - 1), and _neg_ the same
#   the transistors' and the model's err_pos_pct, err_neg_pct (tran_*, model_*), the model's
#   parameters, and the model's calibration over every C1 - C2 in -310..+310 fF (cal_*) and its
#   200 Hz, 100 fF sine at Cf = 1 pF (sine_*).
# trimcal: the trim and feedback benches only, and the model's calibration over -310..+310 fF
#   with those parameters (the core's and buffers' at their design values, said below); prints
#   the trim weights and cal_* figures.
# records: reads the params.svh of each DIR (left by the bench), runs the model's sine over 200
#   cycles and its calibration sweep at comparator offsets of 0 and +-3 sigma, and writes the
#   record OUT.
#
# Every ngspice run goes in its own folder under $SIGNOFF_DIR; a run that fails, a measure that
# failed or a figure that is missing stops the bench with a message and a non-zero exit.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]

namespace eval model {
    variable root $::root
    variable dc 100e-15     ;# the core bench's step of delta-C (tb/model/core.sp)
    variable vp 0.6         ;# VEXH - VEXL, the benches' references (tb/refs.spice)
    # The sensor on the summing node besides the blocks: C1 + C2 = 2 * 5 pF and the 1 pF pad
    # on MASS (tb/sensor.spice); with the trim array's and the feedback block's parasitics it
    # is the summing node's capacitance besides Cf, which scales the finite-gain error with Cf.
    variable csensor 11e-12
    # The comparator's offset sigma at typ (runs/cmpoff.txt, 30 samples: 1.75 mV); the records
    # calibrate at 0 and at +-3 sigma of it.
    variable cmp_sigma 1.75e-3
    variable figures {}
}

proc model::env {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc model::figure {name value} {
    variable figures
    lappend figures [format "%s = %.8g" $name $value]
}

# The names of the subcircuits that a netlist file defines.
proc model::subckts {file} {
    set fd [open $file]
    set text [read $fd]
    close $fd
    set names {}
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# The lines of DECK with its includes read in (each relative to the file that names it), less
# the title of the top deck, comments, .end, and the subcircuits named in SKIP (the cells that
# the netlist gives), as signoff does with a deck bench.
proc model::inline {file skip {top 1}} {
    if {![file isfile $file]} {error "compose: no file $file"}
    set fd [open $file]
    set lines [split [read $fd] \n]
    close $fd
    if {$top} {set lines [lrange $lines 1 end]}
    set out {}
    set depth 0
    foreach line $lines {
        set word [string tolower [lindex [regexp -inline {^\s*(\S*)} $line] 1]]
        if {$word eq "" || [string index $word 0] eq "*" || $word eq ".end"} continue
        if {$word eq ".subckt"} {
            set name [string tolower [lindex $line 1]]
            if {$depth || $name in $skip} {incr depth; continue}
        }
        if {$depth} {
            if {$word eq ".ends"} {incr depth -1}
            continue
        }
        if {$word in {.include .inc}} {
            set name [string trim [lindex $line 1] {"'}]
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $file] $name]
            }
            lappend out {*}[inline [file normalize $name] $skip 0]
            continue
        }
        if {$word eq ".lib"} {error "compose: $file has a .lib of its own: $line"}
        lappend out $line
    }
    return $out
}

# Writes DIR/run.sp: the corner's header, the netlist of the cells, the kit's standard cells if
# the deck uses one that the netlist lacks, then DECK (a file of the project) read in.
proc model::compose {deck dir} {
    set header [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set cells [subckts $netlist]
    set body [inline $deck $cells]
    file mkdir $dir
    set fd [open [file join $dir run.sp] w]
    puts $fd "* [file tail $deck] at $::env(SIGNOFF_CORNER), composed by scripts/model.tcl"
    puts $fd ".include \"$header\""
    puts $fd ".include \"$netlist\""
    if {[regexp -nocase {\ysg13g2_[a-z0-9_]+} [join $body \n] kitcell]
            && [string tolower $kitcell] ni $cells} {
        set lib [file join [env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
        if {![file isfile $lib]} {error "compose: the kit's standard cells are not at $lib"}
        puts $fd ".include \"$lib\""
    }
    puts $fd [join $body \n]
    puts $fd ".end"
    close $fd
    return [file join $dir run.sp]
}

# Starts ngspice on DIR/run.sp (log DIR/run.log); returns a channel that `finish` closes.
proc model::start {dir} {
    return [open [list |sh -c "cd '$dir' && exec ngspice -b run.sp > run.log 2>&1"] r]
}

# Waits for a run started by `start`; fails if ngspice failed or its log says so.
proc model::finish {chan dir} {
    set log [file join $dir run.log]
    if {[catch {close $chan} message]} {
        error "ngspice failed in $dir: $message (see $log)"
    }
    set fd [open $log]
    set text [read $fd]
    close $fd
    if {[regexp -line -nocase {^\s*(error|fatal)\y.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*\mfailed!.*} $text line]} {
        error "ngspice run in $dir failed: [string trim $line] (see $log)"
    }
    return $log
}

proc model::simulate {deck name} {
    set dir [file join [env SIGNOFF_DIR] $name]
    compose $deck $dir
    return [finish [start $dir] $dir]
}

# The block benches' figures, as a dict. WHICH lists the benches to run.
proc model::blocks {which} {
    variable root
    set p [dict create]
    foreach name $which {
        set log [simulate [file join $root tb model $name.sp] $name]
        switch -- $name {
            cf   {set want {cf4 cinn4 cf2 cf1}}
            trim {set want {q0 q1 q2 q3 q4 qpos qneg cmass}}
            buf  {set want {gbuf vosb_v}}
            lpf  {set want {tau f3 gdc}}
            core {set want {vopos voneg vhpos vhneg h1}}
        }
        set p [dict merge $p [rocap::read_log $log $want]]
    }
    return $p
}

# The model's parameters from the blocks' figures (model/rocap_model.sv's names). Benches not
# run leave their parameters at the design values, which DEFAULTS lists.
proc model::parameters {p} {
    variable dc
    variable vp
    variable csensor
    set m [dict create VP $vp]
    if {[dict exists $p cf4]} {
        foreach {k f} {CF4 cf4 CF2 cf2 CF1 cf1} {
            set value [dict get $p $f]
            if {$value <= 0} {error "feedback bench: $f = $value"}
            dict set m $k $value
        }
        # each code must have reached the block: a code that kept the last one's level (an
        # alter that did nothing) reads the same Cf twice
        set cf4 [dict get $p cf4]
        foreach {f ratio} {cf2 0.5 cf1 0.25} {
            if {abs([dict get $p $f] / $cf4 - $ratio) > 0.1 * $ratio} {
                error "feedback bench: $f = [dict get $p $f] against cf4 = $cf4, not about $ratio of it"
            }
        }
    }
    if {[dict exists $p q0]} {
        # each bit's weight as C1 - C2: the charge it moves into MASS over Vp; each bit must have
        # reached the block: its charge about 2^k times bit 0's in size (an alter that did
        # nothing repeats the last bit's charge)
        set q0 [dict get $p q0]
        if {$q0 == 0} {error "trim bench: bit 0 moves no charge"}
        foreach k {1 2 3 4} {
            set r [expr {abs([dict get $p q$k] / $q0) / (1 << $k)}]
            if {$r < 0.7 || $r > 1.3} {
                error "trim bench: bit $k moves [dict get $p q$k] C against bit 0's $q0 C, not about [expr {1 << $k}] times it"
            }
        }
        foreach k {0 1 2 3 4} {dict set m W$k [expr {[dict get $p q$k] / $vp}]}
        set qpos [dict get $p qpos]
        if {$qpos == 0} {error "trim bench: code 31 with T5 = 1 moves no charge"}
        dict set m RNEG [expr {[dict get $p qneg] / $qpos}]
    }
    if {[dict exists $p cmass] && [dict exists $p cinn4]} {
        # Cin: the sensor, the trim array and the feedback block's own load on INN
        set cfpar [expr {[dict get $p cinn4] - [dict get $p cf4]}]
        dict set m CIN [expr {$csensor + [dict get $p cmass] + $cfpar}]
    }
    if {[dict exists $p gbuf]} {
        dict set m GBUF [dict get $p gbuf]
        dict set m VOSB [dict get $p vosb_v]
    }
    if {[dict exists $p tau]} {
        dict set m TAU [dict get $p tau]
    }
    if {[dict exists $p vopos]} {
        if {![dict exists $m CF4]} {error "the core bench's figures need the feedback bench's Cf"}
        set span_o [expr {[dict get $p vopos] - [dict get $p voneg]}]
        set span_h [expr {[dict get $p vhpos] - [dict get $p vhneg]}]
        if {$span_o <= 0 || $span_h <= 0} {
            error "core bench: the outputs do not follow dC (spans $span_o V, $span_h V)"
        }
        # the charge amplifier's span against Q/Cf: 2 * (2 * dC * Vp / Cf)
        dict set m EPS4 [expr {1.0 - $span_o * [dict get $m CF4] / (4.0 * $dc * $vp)}]
        dict set m GA [expr {$span_h / $span_o}]
        dict set m MEM [expr {([dict get $p vhneg] - [dict get $p h1]) / (-$span_h)}]
        dict set m VOS [expr {([dict get $p vhpos] + [dict get $p vhneg]) / 2.0}]
    }
    return $m
}

# params.svh in DIR: the macro ROCAP_PARAMS that model/rocap_model_tb.sv gives the model.
proc model::write_params {dir m what} {
    set fd [open [file join $dir params.svh] w]
    puts $fd "// Generated by scripts/model.tcl from the block benches of tb/model/ ($what);"
    puts $fd "// parameters not listed keep model/rocap_model.sv's defaults."
    set list [lmap {k v} $m {format ".%s(%.10e)" $k $v}]
    puts $fd "`define ROCAP_PARAMS #([join $list {, }])"
    close $fd
}

# Compiles the model's bench with DIR/params.svh; returns the vvp file.
proc model::compile {dir} {
    variable root
    set vvp [file join $dir model.vvp]
    exec iverilog -g2012 -Wall -Wno-timescale -I $dir -o $vvp \
        [file join $root model rocap_model_tb.sv] [file join $root model rocap_model.sv] \
        [file join $root rtl rocap_cal.sv] 2>@1
    return $vvp
}

# Runs the model's bench; returns its output. Fails on a non-zero exit or no $finish.
proc model::vvp {vvp args} {
    if {[catch {exec vvp -n $vvp {*}$args 2>@1} out]} {
        error "the model's bench failed ($args): $out"
    }
    if {![string match {*$finish called*} $out]} {
        error "the model's bench did not finish ($args): $out"
    }
    return $out
}

# The `name = number` lines of TEXT whose names match PATTERN, as a dict.
proc model::printed {text pattern} {
    set d [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {[string match $pattern $name]} {
            dict set d $name [rocap::number $value "model bench: $name"]
        }
    }
    return $d
}

# post.tcl gain on a folder holding run.log and gain.dat; a dict of its figures.
proc model::post_gain {dir} {
    variable root
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $dir
    set status [catch {exec [info nameofexecutable] [file join $root scripts post.tcl] gain 2>@1} out]
    set ::env(SIGNOFF_DIR) $saved
    if {$status} {error "post.tcl gain in $dir: $out"}
    set d [printed $out *]
    foreach name {err_pos_pct err_neg_pct vzero_mv vpos_mv vneg_mv} {
        if {![dict exists $d $name]} {error "post.tcl gain in $dir printed no $name: $out"}
    }
    return $d
}

proc model::print_params {m} {
    dict for {k v} $m {figure [string tolower $k] $v}
}

proc model::print_cal {out prefix} {
    dict for {name value} [printed $out cal_*] {figure $prefix$name $value}
}

proc model::bench {} {
    variable root
    variable figures
    set dir [env SIGNOFF_DIR]
    env SIGNOFF_FCLK
    # the transistor gain run goes beside the block benches
    set tdir [file join $dir tran]
    compose [file join $root tb gain.sp] $tdir
    set chan [start $tdir]
    if {[catch {blocks {cf trim buf lpf core}} p]} {
        catch {exec kill {*}[pid $chan]}
        catch {close $chan}
        error $p
    }
    set m [parameters $p]
    finish $chan $tdir
    write_params $dir $m "cf trim buf lpf core at $::env(SIGNOFF_CORNER)"
    set vvp [compile $dir]
    set mdir [file join $dir model]
    file mkdir $mdir
    set out [vvp $vvp +mode=gain +out=[file join $mdir gain.dat] +fclk=$::env(SIGNOFF_FCLK)]
    set fd [open [file join $mdir run.log] w]
    puts $fd $out
    close $fd
    set t [post_gain $tdir]
    set g [post_gain $mdir]
    set tpos [expr {[dict get $t vpos_mv] - [dict get $t vzero_mv]}]
    set tneg [expr {[dict get $t vneg_mv] - [dict get $t vzero_mv]}]
    set gpos [expr {[dict get $g vpos_mv] - [dict get $g vzero_mv]}]
    set gneg [expr {[dict get $g vneg_mv] - [dict get $g vzero_mv]}]
    if {$tpos <= 0 || $tneg >= 0} {error "the transistor gain run has the wrong sign ($tpos mV, $tneg mV)"}
    set dpos [expr {100.0 * ($gpos / $tpos - 1.0)}]
    set dneg [expr {100.0 * ($gneg / $tneg - 1.0)}]
    figure gain_diff_pct [expr {abs($dpos) >= abs($dneg) ? $dpos : $dneg}]
    figure gain_diff_pos_pct $dpos
    figure gain_diff_neg_pct $dneg
    foreach name {err_pos_pct err_neg_pct vzero_mv} {
        figure tran_$name [dict get $t $name]
        figure model_$name [dict get $g $name]
    }
    print_params $m
    # the model's own runs at this corner
    set cal [vvp $vvp +mode=cal +fclk=$::env(SIGNOFF_FCLK) +table=[file join $dir cal.txt]]
    print_cal $cal {}
    set sine [vvp $vvp +mode=sine +cycles=20 +fclk=$::env(SIGNOFF_FCLK)]
    dict for {name value} [printed $sine sine_*] {figure $name $value}
    puts [join $figures \n]
}

proc model::trimcal {} {
    variable figures
    set dir [env SIGNOFF_DIR]
    env SIGNOFF_FCLK
    set m [parameters [blocks {cf trim}]]
    write_params $dir $m "cf trim at $::env(SIGNOFF_CORNER); core, buffers and filter at their design values"
    set vvp [compile $dir]
    set cal [vvp $vvp +mode=cal +fclk=$::env(SIGNOFF_FCLK) +table=[file join $dir cal.txt]]
    print_params $m
    print_cal $cal {}
    puts [join $figures \n]
}

# make model: for each run folder of the bench, the sine over many periods and the calibration
# at comparator offsets of 0 and +-3 sigma; the record OUT.
proc model::records {out dirs} {
    variable cmp_sigma
    set fd [open $out w]
    puts $fd "# make model: the real-number model (model/rocap_model.sv) with the parameters of each"
    puts $fd "# corner's block benches (tb/model/, run by signoff sim ... model),\
        [clock format [clock seconds] -format %Y-%m-%d -gmt 1]."
    puts $fd "# Generated by scripts/model.tcl records; failures are recorded too."
    foreach dir $dirs {
        set corner [file tail $dir]
        set fd2 [open [file join $dir params.svh]]
        set params [read $fd2]
        close $fd2
        puts $fd "\n## $corner"
        puts $fd [string trim [lindex [split [string trim $params] \n] end]]
        # the bench's own figures: the gain against the transistors, and the rest it printed
        set fd2 [open [file join $dir command.log]]
        set printed [read $fd2]
        close $fd2
        puts $fd "the bench (signoff sim signoff/rocap.toml model --corner $corner):"
        foreach line [split $printed \n] {
            if {[regexp {^(gain_diff|tran_|model_)\w* = } $line]} {puts $fd "  $line"}
        }
        set vvp [compile $dir]
        set sine [vvp $vvp +mode=sine +cycles=200]
        puts $fd "sine, 200 Hz, 100 fF, Cf = 1 pF, 200 cycles (100000 clock periods at 100 kHz):"
        dict for {name value} [printed $sine sine_*] {puts $fd [format "  %s = %.8g" $name $value]}
        foreach k {0 -3 3} {
            set vosc [expr {$k * $cmp_sigma}]
            set table [file join $dir cal_vosc$k.txt]
            set cal [vvp $vvp +mode=cal +vosc=$vosc +table=$table]
            puts $fd "calibration over -310..+310 fF by 1 fF, comparator offset $vosc V:"
            dict for {name value} [printed $cal cal_*] {puts $fd [format "  %s = %.8g" $name $value]}
            foreach line [split $cal \n] {
                if {[string match FAIL* $line]} {puts $fd "  $line"}
            }
        }
    }
    close $fd
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status [catch {
        switch -- [lindex $argv 0] {
            bench   {model::bench}
            trimcal {model::trimcal}
            records {model::records [lindex $argv 1] [lrange $argv 2 end]}
            default {error "usage: model.tcl bench | trimcal | records OUT DIR..."}
        }
    } message]
    if {$status} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
