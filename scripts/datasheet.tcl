#!/usr/bin/env tclsh
# datasheet.tcl ?-sim? ?-out FILE? ?-plots DIR? ?-work DIR? ?-config FILE ...? ?FOLDER ...?
#
# make datasheet: doc/datasheet.md and its plots (doc/plots/*.png) from the data that sign-off
# runs leave behind. Each FOLDER is a run folder, by default build/signoff/rocap (`signoff run
# signoff/rocap.toml`) and build/signoff/core (`signoff run signoff/core.toml`); several folders
# are read together, and a row or a bench run may stand in one of them only. A folder holds
#   report.json                    verdict and checks (its time is the run's date)
#   spec/values.csv                row,where,value,unit,netlist: every figure of every row
#   spec/BENCH/POINT/              one bench run: run.sp or command.log.cmd, cells.spice, data
# With -sim, a folder may also be one of `signoff sim CONFIG BENCH --out FOLDER` (no
# report.json, no verdict), and the datasheet says so wherever it shows its data.
#
# Read here: the rows and corners of the configurations (-config, default signoff/rocap.toml and
# signoff/core.toml, with their includes); spice/rocap.spice's ports; and, for the plots,
#   linearity/POINT/linearity.dat  transfer and INL, measured as scripts/post.tcl does (its
#                                  procedures are sourced, and its inl_pct must come out again)
#   model/POINT/cal.txt            the real-number model's calibration over C1 - C2, with the
#                                  transistor rows residual_p230 and residual_m170 as points
#   loop/POINT/loop.dat            |T| and 180 + arg T of the three loops
#   noise/POINT/noise_*.dat        the .noise spectra behind the noise estimate
#   doc/core_layout.png            the drawn core (make layout-png), shown as it is
# Plots are drawn by gnuplot (pngcairo) into -work (build/datasheet) and copied, with the
# datasheet, into place only when all of them were made. Anything missing, garbled or
# inconsistent stops the script with a message and exit status 1: nothing is left out quietly.

package require Tcl 8.6
package require json
package require csv
package require png
package require crc32  ;# png::addComment writes a zero CRC without it

namespace eval datasheet {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable generator scripts/datasheet.tcl
    # Colours of the corners, in the order of the configurations' [[corner]] tables.
    variable colours {#202020 #1f5fbf #c8322a #2a9d3c #8a5cc2 #d08a10}
    # The ports of spice/rocap.spice, in order, and what each is for (README, spice/rocap.spice).
    variable pins {
        VDD  "supply, 1.08-1.32 V"
        VSS  "ground"
        CLK  "clock, 100 kHz (250 kHz stretch); high = phase 1 (reset, auto-zero)"
        VCMI "input common mode, 0.65 V from outside"
        VCMO "output common mode, 0.55 V from outside"
        VEXH "high excitation level, 0.9 V from outside"
        VEXL "low excitation level, 0.3 V from outside (Vp = VEXH - VEXL)"
        MASS "the sensor's proof mass (the OTA's inverting input)"
        E1   "drive of the sensor's electrode of C1"
        E2   "drive of the sensor's electrode of C2"
        OUTP "filtered differential output, positive side"
        OUTN "filtered differential output, negative side"
        CF1  "feedback capacitance select, with CF0: 00 1 pF, 01 2 pF, 10 and 11 4 pF"
        CF0  "feedback capacitance select (see CF1)"
        T5   "trim sign: 1 cancels C1 > C2 (from the calibration logic)"
        T4   "trim magnitude, 160 fF (T4..T0: 0..31 x 10 fF)"
        T3   "trim magnitude, 80 fF"
        T2   "trim magnitude, 40 fF"
        T1   "trim magnitude, 20 fF"
        T0   "trim magnitude, 10 fF"
        CALF "1 forces Cf = 1 pF (held by the calibration logic during its search)"
        CMPO "comparator decision, 1 when OUTP > OUTN, to the calibration logic"
        PH1  "the reset phase, the calibration logic's clock"
    }
}

# The procedures of scripts/post.tcl (post::params, post::staircase, post::log_settings and its
# settings); sourced, it runs no command line.
source [file join $datasheet::here post.tcl]
foreach name {post::params post::staircase post::log_settings} {
    if {[info procs ::$name] eq ""} {error "scripts/post.tcl defines no $name"}
}

# ------------------------------------------------------------------------ readers

proc datasheet::slurp {file what} {
    if {![file isfile $file]} {error "no $what $file"}
    if {[catch {open $file r} fd]} {error "cannot read $what $file: $fd"}
    set text [read $fd]
    close $fd
    return $text
}

# The project's path for FILE, relative to the root when it lies under it.
proc datasheet::show {file} {
    variable root
    set file [file normalize $file]
    set parts [file split $file]
    set top [file split $root]
    if {[lrange $parts 0 [llength $top]-1] eq $top && [llength $parts] > [llength $top]} {
        return [file join {*}[lrange $parts [llength $top] end]]
    }
    return $file
}

# LINE without its comment (a # outside a string); fails on a string left open.
proc datasheet::toml_uncomment {line} {
    set out ""
    set quote 0
    set escape 0
    foreach c [split $line ""] {
        if {$quote} {
            if {$escape} {
                set escape 0
            } elseif {$c eq "\\"} {
                set escape 1
            } elseif {$c eq "\""} {
                set quote 0
            }
        } elseif {$c eq "\""} {
            set quote 1
        } elseif {$c eq "#"} {
            break
        }
        append out $c
    }
    if {$quote} {error "a string is not closed"}
    return [string trim $out]
}

# A TOML value of the configurations' kinds: a basic string, a number, a boolean, or an array or
# inline table on one line (kept as its text).
proc datasheet::toml_value {text} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text - s]} {
        return [string map [list \\\" \" \\\\ \\ \\n \n \\t \t] $s]
    }
    if {$text eq "true"} {return 1}
    if {$text eq "false"} {return 0}
    if {[regexp {^[-+]?[0-9][0-9_]*(?:\.[0-9_]+)?(?:[eE][-+]?[0-9]+)?$} $text]} {
        return [rocap::number [string map {_ {}} $text] "value"]
    }
    if {[string index $text 0] in {[ \{}} {
        set depth 0
        set quote 0
        set escape 0
        set n [string length $text]
        for {set i 0} {$i < $n} {incr i} {
            set c [string index $text $i]
            if {$quote} {
                if {$escape} {set escape 0} elseif {$c eq "\\"} {set escape 1} elseif {$c eq "\""} {set quote 0}
                continue
            }
            switch -- $c {
                "\"" {set quote 1}
                "\[" - "\{" {incr depth}
                "\]" - "\}" {
                    incr depth -1
                    if {$depth == 0 && $i != $n - 1} {error "text after the end of an array or table"}
                    if {$depth < 0} {error "a bracket closes nothing"}
                }
            }
        }
        if {$depth != 0} {error "an array or table is not closed on its line"}
        return $text
    }
    error "not a string, number, boolean, array or inline table"
}

# read_config FILE -- the tables of a configuration and the files it includes, in order: a list
# of dicts {kind top|table|array, name NAME, keys {key value ...}, file F, line N}. Only the
# forms that the project's configurations use are read; any other line fails.
proc datasheet::read_config {file {seen {}}} {
    variable root
    set text [slurp $file "configuration"]
    set file [file normalize $file]
    if {$file in $seen} {error "$file includes itself"}
    lappend seen $file
    set top [dict create kind top name {} keys {} file $file line 0]
    set tables {}
    set intop 1 ;# keys before the file's first table header are top-level ones
    set n 0
    foreach raw [split $text \n] {
        incr n
        set at "[show $file] line $n"
        if {[catch {toml_uncomment $raw} line]} {error "$at: $line"}
        if {$line eq ""} continue
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line - name]} {
            lappend tables [dict create kind array name $name keys {} file $file line $n]
            set intop 0
        } elseif {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line - name]} {
            lappend tables [dict create kind table name $name keys {} file $file line $n]
            set intop 0
        } elseif {[regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line - key value]} {
            if {[catch {toml_value $value} value]} {error "$at: cannot read the value of $key: $value"}
            set table [expr {$intop ? $top : [lindex $tables end]}]
            if {[dict exists $table keys $key]} {error "$at: $key is given twice"}
            if {$intop && $key eq "include"} {
                # the included files' top-level keys join this one's, and their tables follow
                set names [expr {[string index $value 0] eq "\["
                    ? [lmap {- s} [regexp -all -inline {"((?:[^"\\]|\\.)*)"} $value] {set s}]
                    : [list $value]}]
                foreach name $names {
                    set path [expr {[file pathtype $name] eq "relative" ? [file join $root $name] : $name}]
                    if {[catch {read_config $path $seen} more]} {error "$at: $more"}
                    dict for {k v} [dict get [lindex $more 0] keys] {
                        if {[dict exists $top keys $k]} {error "$at: $k is given here and in $name"}
                        dict set top keys $k $v
                    }
                    lappend tables {*}[lrange $more 1 end]
                }
                continue
            }
            dict set table keys $key $value
            if {$intop} {set top $table} else {lset tables end $table}
        } else {
            error "$at: cannot read \"[string range $line 0 60]\""
        }
    }
    return [linsert $tables 0 $top]
}

# rows TABLES -- the [[spec]] rows as {name {figure min max unit stretch samples statistic about
# config}}, in order; fails on a row without a name or a name given twice.
proc datasheet::rows {tables} {
    set rows [dict create]
    foreach t $tables {
        if {[dict get $t kind] ne "array" || [dict get $t name] ne "spec"} continue
        set k [dict get $t keys]
        set where "[show [dict get $t file]] line [dict get $t line]"
        if {![dict exists $k name]} {error "$where: a \[\[spec\]\] row without a name"}
        set name [dict get $k name]
        if {[dict exists $rows $name]} {error "$where: row $name is given twice"}
        set row [dict create figure {} min {} max {} unit {} stretch 0 samples 0 statistic worst \
            about {} config [show [dict get $t file]]]
        foreach key {figure min max unit stretch samples statistic about} {
            if {[dict exists $k $key]} {dict set row $key [dict get $k $key]}
        }
        dict set rows $name $row
    }
    return $rows
}

# corners TABLES -- {name {process vdd temp res cap}} of the [[corner]] tables.
proc datasheet::corners {tables} {
    set corners [dict create]
    foreach t $tables {
        if {[dict get $t kind] ne "array" || [dict get $t name] ne "corner"} continue
        set k [dict get $t keys]
        if {![dict exists $k name]} {error "[show [dict get $t file]] line [dict get $t line]: a corner without a name"}
        set c [dict create process {} vdd {} temp {} res {} cap {}]
        foreach key [dict keys $c] {if {[dict exists $k $key]} {dict set c $key [dict get $k $key]}}
        dict set corners [dict get $k name] $c
    }
    return $corners
}

# read_values FILE -- the rows of spec/values.csv as a list of dicts {row where value unit
# netlist}. The header must be signoff's; every line five fields, the value a number.
proc datasheet::read_values {file} {
    set text [string map [list \r\n \n] [slurp $file "values file"]]
    set lines [split $text \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$file: the header is not row,where,value,unit,netlist: [string range [lindex $lines 0] 0 60]"
    }
    if {[string index $text end] ne "\n"} {error "$file does not end with a newline: its last line may be cut short"}
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[string trim $line] eq ""} continue
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "$file line $n: not five comma-separated fields: [string range $line 0 80]"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^[A-Za-z0-9_.-]+$} $row]} {error "$file line $n: \"$row\" is not a row name"}
        if {![regexp {^[A-Za-z0-9_]} $where]} {error "$file line $n: \"$where\" names no corner"}
        if {[catch {rocap::number $value "$file line $n: value"} value]} {error $value}
        if {$netlist ni {schematic configured layout}} {
            error "$file line $n: netlist \"$netlist\" is none of schematic, configured, layout"
        }
        lappend out [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    if {![llength $out]} {error "$file holds no values"}
    return $out
}

# read_report FILE -- report.json as a dict, with its time as "mtime"; fails without a verdict.
proc datasheet::read_report {file} {
    set text [slurp $file "report"]
    if {[catch {json::json2dict $text} report]} {error "$file is not JSON: $report"}
    foreach key {name verdict checks} {
        if {[catch {dict exists $report $key} has] || !$has} {error "$file has no \"$key\""}
    }
    if {[dict get $report verdict] ni {PASS OPEN FAIL PARTIAL}} {
        error "$file: verdict \"[dict get $report verdict]\" is none of PASS OPEN FAIL PARTIAL"
    }
    dict set report mtime [file mtime $file]
    return $report
}

# read_cal FILE -- the model's calibration table (model/rocap_model_tb.sv +table=FILE) as a dict
# of lists {mis code periods residual ok}: a header `# mis_ff code periods residual_mv ok`, then
# one row a case, C1 - C2 in whole fF rising by 1.
proc datasheet::read_cal {file} {
    set text [slurp $file "calibration table of the model bench (model/POINT/cal.txt)"]
    set lines [split [string trimright $text \n] \n]
    if {[join [regexp -all -inline {\S+} [lindex $lines 0]]] ne "# mis_ff code periods residual_mv ok"} {
        error "$file: the header is not `# mis_ff code periods residual_mv ok`: [string range [lindex $lines 0] 0 60]"
    }
    if {[string index $text end] ne "\n"} {error "$file does not end with a newline: its last line may be cut short"}
    set cal [dict create mis {} code {} periods {} residual {} ok {}]
    set n 1
    set prev {}
    foreach line [lrange $lines 1 end] {
        incr n
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 5
                || ![regexp {^-?(0|[1-9][0-9]*)$} [lindex $f 0]]
                || ![regexp {^-?(0|[1-9][0-9]*)$} [lindex $f 1]]
                || ![regexp {^(0|[1-9][0-9]*)$} [lindex $f 2]]
                || [catch {rocap::number [lindex $f 3] residual}]
                || [lindex $f 4] ni {0 1}} {
            error "$file line $n is not `mis_ff code periods residual_mv ok`: [string range $line 0 80]"
        }
        lassign $f mis code periods residual ok
        if {$prev ne "" && $mis != $prev + 1} {
            error "$file line $n: C1 - C2 = $mis fF after $prev fF; the table steps by 1 fF"
        }
        set prev $mis
        foreach key {mis code periods ok} {dict lappend cal $key [set $key]}
        dict lappend cal residual [rocap::number $residual residual]
    }
    if {[llength [dict get $cal mis]] < 2} {error "$file holds [llength [dict get $cal mis]] case(s), fewer than 2"}
    return $cal
}

# read_spectrum FILE -- a wrdata file of an ac or noise analysis (header `frequency NAME ...`)
# as a dict {name -> numbers}, read by rocap::read_data with all its checks: a copy whose first
# name is `time`, the name that read_data asks for. Frequencies must be positive.
proc datasheet::read_spectrum {file} {
    set text [slurp $file "data file"]
    if {![regexp {^\s*frequency(\s)} $text]} {
        error "read_spectrum: $file has no header of vector names starting with frequency"
    }
    regsub {^(\s*)frequency} $text {\1time     } text
    set fd [file tempfile copy datasheet.dat]
    fconfigure $fd -translation lf
    puts -nonewline $fd $text
    close $fd
    set status [catch {rocap::read_data $copy} data]
    file delete $copy
    if {$status} {error [string map [list $copy $file] $data]}
    set out [dict create frequency [dict get $data time]]
    dict for {name values} $data {if {$name ne "time"} {dict set out $name $values}}
    if {[lindex [dict get $out frequency] 0] <= 0} {error "read_spectrum: $file: a frequency is not positive"}
    return $out
}

# param RUNSP NAME -- the value of `.param NAME=VALUE` in a run's deck; every such line must agree.
proc datasheet::param {runsp name} {
    set text [slurp $runsp "deck"]
    set found [lmap {- v} [regexp -all -inline -line -nocase "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text] {set v}]
    if {![llength $found]} {error "$runsp sets no .param $name"}
    set values [lsort -unique -real [lmap v $found {rocap::number $v "$runsp: $name"}]]
    if {[llength $values] > 1} {error "$runsp sets $name to [join $values { and }]"}
    return [lindex $values 0]
}

# where TEXT -- values.csv's `where` (signoff's point: "CORNER NAME=VALUE ... ?sample N?", then
# ", STATISTIC of N samples" for a statistic) as a dict {corner changes statistic folder}.
proc datasheet::where {text} {
    set statistic {}
    set point $text
    if {[regexp {^([^,]*), (.+)$} $text - point statistic]} {}
    set words [regexp -all -inline {\S+} $point]
    if {![llength $words] || ![regexp {^[A-Za-z0-9_]+$} [lindex $words 0]]} {
        error "where \"$text\" names no corner"
    }
    set changes {}
    set rest [lrange $words 1 end]
    while {[llength $rest]} {
        set rest [lassign $rest word]
        if {$word eq "sample" && [llength $rest] && [string is integer -strict [lindex $rest 0]]} {
            set rest [lassign $rest seed]
            dict set changes sample $seed
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word - name value]} {
            dict set changes $name $value
        } else {
            error "where \"$text\": cannot read \"$word\""
        }
    }
    return [dict create corner [lindex $words 0] changes $changes statistic $statistic \
        folder [regsub -all {[^\w.+-]} $point _]]
}

# A point's conditions in words: C1 - C2 in fF, VDD in V, the clock in kHz.
proc datasheet::conditions {w} {
    set out {}
    dict for {name value} [dict get $w changes] {
        switch -- $name {
            mis    {lappend out [format "C1 - C2 = %+g fF" [expr {1e15 * [rocap::number $value mis]}]]}
            vdd    {lappend out [format "VDD = %g V" [rocap::number $value vdd]]}
            fclk   {lappend out [format "fclk = %g kHz" [expr {1e-3 * [rocap::number $value fclk]}]]}
            temp   {lappend out [format "%g C" [rocap::number $value temp]]}
            sample {lappend out "sample $value"}
            default {lappend out "$name = $value"}
        }
    }
    set s [dict get $w statistic]
    if {[regexp {^3sigma of (\d+) samples$} $s - n]} {
        lappend out "mean -/+ 3 sigma of $n samples"
    } elseif {$s ne ""} {
        lappend out $s
    }
    return [join $out ", "]
}

# ------------------------------------------------------------------------ run folders

# run DIR SIM -- what a run folder is: {dir kind signoff|sim date report}. Without SIM a folder
# must hold report.json.
proc datasheet::run {dir sim} {
    if {![file isdirectory $dir]} {error "no run folder $dir"}
    set values [file join $dir spec values.csv]
    if {[file isfile [file join $dir report.json]]} {
        set report [read_report [file join $dir report.json]]
        return [dict create dir $dir kind signoff date [dict get $report mtime] report $report]
    }
    if {!$sim} {
        error "$dir has no report.json: it is not the folder of a completed `signoff run`\
            (with -sim, a `signoff sim` folder is read too)"
    }
    if {![file exists [file join $dir .signoff]] || ![file isfile $values]} {
        error "$dir is neither a sign-off run (report.json) nor a `signoff sim` folder (.signoff, spec/values.csv)"
    }
    return [dict create dir $dir kind sim date [file mtime $values] report {}]
}

proc datasheet::date {seconds} {
    clock format $seconds -format "%Y-%m-%d %H:%M %Z"
}

# The run in words, for captions and the list of runs.
proc datasheet::describe {run} {
    set dir [show [dict get $run dir]]
    if {[dict get $run kind] eq "signoff"} {
        set r [dict get $run report]
        return "sign-off run `$dir` of [dict get $r name] (report.json of [date [dict get $run date]],\
            SIGNOFF [dict get $r verdict])"
    }
    return "`signoff sim` run `$dir` (spec/values.csv of [date [dict get $run date]]; no verdict)"
}

# origin DIR BENCH NETLIST -- where a bench's figures come from: the model, a command, or the
# deck's netlists (values.csv's netlist column, with the cells that cells.spice has extracted).
proc datasheet::origin {dir bench netlist} {
    variable sources
    if {[info exists sources($dir,$bench,$netlist)]} {return $sources($dir,$bench,$netlist)}
    set points [lsort [glob -nocomplain -types d -directory [file join $dir spec $bench] *]]
    if {![llength $points]} {error "no run folder of bench $bench under [file join $dir spec $bench]"}
    set first [lindex $points 0]
    if {[file isfile [file join $first command.log.cmd]]} {
        set cmd [string trim [slurp [file join $first command.log.cmd] "command line"]]
        regexp {\-c '(.*)'$} $cmd - cmd
        if {[string match *scripts/model.tcl* $cmd]} {
            set label "model"
        } else {
            set label "command `$cmd`"
        }
    } elseif {[file isfile [file join $first run.sp]]} {
        set cells [slurp [file join $first cells.spice] "cells of the run"]
        set extracted [lmap {- c} [regexp -all -inline -line {^\*\s+(\S+), extracted\M} $cells] {set c}]
        switch -- $netlist {
            schematic {
                set label [expr {[llength $extracted] ? "schematic, [join $extracted {, }] extracted" : "schematic"}]
            }
            default {
                set label [expr {[llength $extracted] ? "extracted layout ([join $extracted {, }])" : "configured netlists"}]
            }
        }
    } else {
        error "$first holds neither run.sp nor command.log.cmd"
    }
    set sources($dir,$bench,$netlist) $label
    return $label
}

# ------------------------------------------------------------------------ measurements

# linearity DIR -- one linearity run measured as scripts/post.tcl measures it: the nine levels'
# dC and settled output, the least-squares line, each level's deviation in % of full scale,
# and inl_pct, which must equal the run's own post.log.
proc datasheet::linearity {dir} {
    set logfile [file join $dir run.log]
    post::params $logfile
    lassign [post::log_settings $logfile] skip until
    set fclk [param [file join $dir run.sp] fclk]
    set vdd [param [file join $dir run.sp] vdd]
    if {$fclk <= 0} {error "[file join $dir run.sp]: fclk = $fclk"}
    set period [expr {1.0 / $fclk}]
    set data [rocap::read_data [file join $dir linearity.dat] {*}$until]
    lassign [post::staircase [rocap::segments $data dcs] $period] levels
    set xs {}
    set ys {}
    foreach seg [lrange $levels 0 8] {
        lappend xs [lindex $seg 0]
        lappend ys [rocap::settled $data vd $seg $period $skip]
    }
    set vlast [rocap::settled $data vd [lindex $levels 9] $period $skip]
    lassign [rocap::line $xs $ys] slope intercept
    set fs [rocap::full_scale $xs $ys]
    set repeat [expr {100.0 * ($vlast - [lindex $ys 0]) / $fs}]
    if {abs($repeat) > $post::repeat_max} {
        error [format "%s: the return to the first level misses it by %.4g %% FS (limit %g): not settled" \
            $dir $repeat $post::repeat_max]
    }
    set inl [rocap::inl_pct $xs $ys]
    set printed [dict get [rocap::read_log [file join $dir post.log] inl_pct] inl_pct]
    if {abs($printed - $inl) > 1e-6 * max(abs($inl), 1e-3)} {
        error "$dir: inl_pct comes out $inl here and $printed in its post.log"
    }
    set dev [lmap x $xs y $ys {expr {100.0 * ($y - ($intercept + $slope * $x)) / $fs}}]
    return [dict create xs $xs ys $ys slope $slope intercept $intercept fs $fs dev $dev \
        inl_pct $inl repeat_pct $repeat cf_eff $cf_eff vp $vp fclk $fclk vdd $vdd]
}

# crossover FS MS PS -- the first frequency where the magnitude MS falls through 1 (log-linear
# interpolation) and PS there; {} when it never does.
proc datasheet::crossover {fs ms ps} {
    for {set i 0} {$i < [llength $fs] - 1} {incr i} {
        set m0 [lindex $ms $i]
        set m1 [lindex $ms $i+1]
        if {$m0 >= 1 && $m1 < 1} {
            set a [expr {log($m0) / (log($m0) - log($m1))}]
            set f0 [lindex $fs $i]
            set f [expr {$f0 * pow([lindex $fs $i+1] / $f0, $a)}]
            set p [expr {[lindex $ps $i] + $a * ([lindex $ps $i+1] - [lindex $ps $i])}]
            return [list $f $p]
        }
    }
    return {}
}

# ------------------------------------------------------------------------ gnuplot

proc datasheet::gnuplot {} {
    set exe [auto_execok gnuplot]
    if {$exe eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox): the datasheet's plots cannot be made"
    }
    return $exe
}

# A file of numbers, one row a list of ROWS, under a comment naming its columns.
proc datasheet::columns {file names rows} {
    set fd [open $file w]
    puts $fd "# $names"
    foreach row $rows {puts $fd [join [lmap v $row {format %.10g $v}] " "]}
    close $fd
    return $file
}

proc datasheet::quote {path} {
    if {[string first ' $path] >= 0} {error "gnuplot cannot be given the path $path (a quote in it)"}
    return '$path'
}

# plot WORK NAME BODY -- runs gnuplot on BODY after the common settings, into WORK/NAME.png
# (640 x 400). gnuplot's warnings count as failures.
proc datasheet::plot {work name body} {
    variable generator
    set png [file join $work $name.png]
    file delete $png
    set gp [file join $work $name.gp]
    set fd [open $gp w]
    puts $fd "# $name.png of the datasheet; generated by $generator"
    puts $fd "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced"
    puts $fd "set output [quote $png]"
    puts $fd "set label 99 'generated by $generator' at screen 0.992,0.03 left rotate by 90 font ',7' textcolor rgb '#888888'"
    puts $fd "set grid lc rgb '#dddddd'"
    puts $fd "set key top left box opaque font ',8'"
    puts $fd $body
    puts $fd "unset output"
    close $fd
    if {[catch {exec [gnuplot] $gp 2>@1} message]} {
        error "gnuplot failed on $gp: $message"
    }
    if {![file isfile $png] || [file size $png] == 0 || ![png::isPNG $png]} {error "gnuplot wrote no PNG $png"}
    return $png
}

# ------------------------------------------------------------------------ the datasheet

# The context that the procedures below share: runs, values, rows, corners, colours.
namespace eval datasheet {variable ctx}

proc datasheet::colour {corner} {
    variable ctx
    variable colours
    set i [lsearch -exact [dict keys [dict get $ctx corners]] $corner]
    if {$i < 0} {set i [llength [dict get $ctx corners]]}
    return [lindex $colours [expr {$i % [llength $colours]}]]
}

# The values of ROW, each with its run and parsed `where`, in the order of the corners.
proc datasheet::values_of {row} {
    variable ctx
    set out {}
    foreach v [dict get $ctx values] {
        if {[dict get $v row] eq $row} {lappend out $v}
    }
    set order [dict keys [dict get $ctx corners]]
    # lsort is a merge sort: values at one corner keep their order
    return [lsort -command [list apply {{order a b} {
        expr {[lsearch $order [dict get $a w corner]] - [lsearch $order [dict get $b w corner]]}
    }} $order] $out]
}

# The runs of BENCH behind the values of ROWS, one per point folder: {run v dir corner} each,
# v the value that names it.
proc datasheet::points {bench rows} {
    variable ctx
    set out {}
    set seen {}
    foreach row $rows {
        foreach v [values_of $row] {
            set dir [file join [dict get $v run dir] spec $bench [dict get $v w folder]]
            if {$dir in $seen} continue
            lappend seen $dir
            if {![file isdirectory $dir]} {error "row $row has a value at [dict get $v where], and there is no run folder $dir"}
            lappend out [dict create run [dict get $v run] v $v dir $dir corner [dict get $v w corner]]
        }
    }
    if {![llength $out]} {
        error "no run of bench $bench: rows [join $rows {, }] have no value in [join [lmap r [dict get $ctx runs] {show [dict get $r dir]}] {, }]"
    }
    return $out
}

# The caption's last sentences: the runs, bench and points behind a plot, and their source;
# WHAT begins them.
proc datasheet::provenance {bench points {what Run}} {
    variable ctx
    set runs {}
    set where {}
    set sources {}
    foreach p $points {
        set d [describe [dict get $p run]]
        if {$d ni $runs} {lappend runs $d}
        lappend where [dict get $p v where]
        set s [origin [dict get $p run dir] $bench [dict get $p v netlist]]
        if {$s ni $sources} {lappend sources $s}
    }
    return "$what: [join $runs {; }]; bench $bench at [join $where {, }]; git commit\
        [dict get $ctx commit] at generation. Source: [join $sources {; }]."
}

proc datasheet::plot_transfer {work} {
    set points [points linearity {nonlinearity}]
    set plots {}
    set notes {}
    foreach p $points {
        set m [linearity [dict get $p dir]]
        set c [dict get $p corner]
        set rows [lmap x [dict get $m xs] y [dict get $m ys] d [dict get $m dev] {
            list [expr {1e15 * $x}] [expr {1e3 * $y}] \
                [expr {1e3 * ([dict get $m intercept] + [dict get $m slope] * $x)}] $d
        }]
        set file [columns [file join $work transfer_$c.dat] "dC_fF vout_mV line_mV dev_pct_fs" $rows]
        lappend plots [list $file $c [colour $c]]
        lappend notes [format "%s: slope %.4g mV/fF, INL %.3f %% FS (full scale %.1f mV, VDD %g V, Cf %.4g pF)" \
            $c [expr {1e-12 * [dict get $m slope]}] [dict get $m inl_pct] [expr {1e3 * [dict get $m fs]}] \
            [dict get $m vdd] [expr {1e12 * [dict get $m cf_eff]}]]
    }
    set left [join [lmap p $plots {lassign $p f c col
        string cat "[quote $f] u 1:2 w p pt 7 ps 0.9 lc rgb '$col' title '$c', " \
            "[quote $f] u 1:3 w l lw 1 lc rgb '$col' notitle"}] ", "]
    set right [join [lmap p $plots {lassign $p f c col
        string cat "[quote $f] u 1:4 w lp pt 7 ps 0.7 lw 1.2 lc rgb '$col' title '$c'"}] ", "]
    plot $work transfer [join [list \
        "set multiplot layout 1,2" \
        "set xlabel 'dC (fF)'" "set ylabel 'V(OUTP) - V(OUTN) (mV)'" \
        "set title 'Output and least-squares line'" \
        "set xrange \[-110:110\]" "set xtics 50" \
        "plot $left" \
        "set ylabel 'deviation from the line (% of full scale)'" \
        "set title 'Nonlinearity'" \
        "plot $right" \
        "unset multiplot"] \n]
    return [dict create png transfer.png title "Transfer and nonlinearity" caption \
        "Output against dC at Cf = 1 pF and VDD = 1.08 V (the row nonlinearity), the nine levels\
        averaged over whole clock periods after the first ones as scripts/post.tcl does, with each\
        corner's least-squares line (left), and each level's deviation from that line in % of the\
        full scale, the line's output at +100 fF (right). [join $notes {; }]. [provenance linearity $points]"]
}

proc datasheet::plot_residual {work} {
    variable ctx
    set points [points model {model_gain model_cal}]
    set lines {}
    set notes {}
    foreach p $points {
        set cal [read_cal [file join [dict get $p dir] cal.txt]]
        set c [dict get $p corner]
        set file [columns [file join $work residual_$c.dat] "mis_ff residual_mv" \
            [lmap m [dict get $cal mis] r [dict get $cal residual] {list $m $r}]]
        lappend lines [list $file $c [colour $c]]
        set rs [dict get $cal residual]
        lappend notes [format "%s: %+.2f..%+.2f mV over %d..%d fF, at most %d periods, %d case(s) not ok" $c \
            [tcl::mathfunc::min {*}$rs] [tcl::mathfunc::max {*}$rs] [lindex [dict get $cal mis] 0] \
            [lindex [dict get $cal mis] end] [tcl::mathfunc::max {*}[dict get $cal periods]] \
            [llength [lsearch -all -exact [dict get $cal ok] 0]]]
    }
    # the transistor-level residuals, rows residual_p230 and residual_m170
    set dots {}
    set lim {}
    foreach row {residual_p230 residual_m170} {
        if {![dict exists $ctx rows $row]} {error "no row $row in the configurations"}
        foreach key {min max} {
            set bar [dict get $ctx rows $row $key]
            if {$bar ne "" && $bar ni $lim} {lappend lim $bar}
        }
        set vs [values_of $row]
        if {![llength $vs]} {error "row $row has no value in these runs: the residual plot shows it as points"}
        foreach v $vs {
            set w [dict get $v w]
            if {![dict exists $w changes mis]} {error "row $row's value at [dict get $v where] gives no mis"}
            set c [dict get $w corner]
            dict lappend dots $c [list [expr {1e15 * [dict get $w changes mis]}] [dict get $v value]]
        }
    }
    if {![llength $lim]} {error "rows residual_p230 and residual_m170 have no limits"}
    set parts [lmap l $lines {lassign $l f c col; string cat "[quote $f] u 1:2 w l lw 1 lc rgb '$col' title 'model, $c'"}]
    dict for {c ds} $dots {
        set f [columns [file join $work residual_tran_$c.dat] "mis_ff residual_mv" $ds]
        lappend parts "[quote $f] u 1:2 w p pt 9 ps 1.8 lc rgb '[colour $c]' title 'transistors, $c'"
    }
    set arrows [lmap bar $lim {string cat "set arrow from graph 0, first $bar to graph 1, first $bar nohead lw 1.5 dt 2 lc rgb '#c00000'"}]
    set hi [expr {1.6 * [tcl::mathfunc::max {*}[lmap b $lim {expr {abs($b)}}]]}]
    plot $work residual [join [list {*}$arrows \
        "set xlabel 'C1 - C2 (fF)'" "set ylabel 'residual at Cf = 4 pF (mV)'" \
        "set title 'Calibration residual against the sensor imbalance'" \
        "set yrange \[-$hi:$hi\]" "set xrange \[-320:320\]" "set xtics 100" \
        "set key top center horizontal box opaque font ',8' maxrows 2" \
        "plot [join $parts {, }]"] \n]
    return [dict create png residual.png title "Calibration residual" caption \
        "Differential output at Cf = 4 pF after the calibration, against C1 - C2: the lines are the\
        real-number model (model/rocap_model.sv) with each corner's block-bench parameters, one case\
        a fF (model/POINT/cal.txt; [join $notes {; }]); the points are the transistor-level rows\
        residual_p230 and residual_m170 at +230 and -170 fF; dashed, the limits\
        ([join [lmap b $lim {format %+g $b}] { and }] mV). [provenance model $points {Lines, run}]\
        [provenance cal [points cal {residual_p230 residual_m170}] {Points, run}]"]
}

proc datasheet::plot_loops {work} {
    variable ctx
    set points [points loop {ota_pm ota_pm_reset cmfb_pm buffer_pm}]
    set data {}
    foreach p $points {
        set d [read_spectrum [file join [dict get $p dir] loop.dat]]
        foreach vec {mdm pdm mcm pcm mbuf pbuf} {
            if {![dict exists $d $vec]} {error "[file join [dict get $p dir] loop.dat] has no vector $vec"}
        }
        lappend data [list $p $d]
    }
    set out {}
    foreach {tag name row title} {
        dm "differential loop" ota_pm "the charge amplifier's differential loop in phase 2 at Cf = 4 pF"
        cm "common-mode loop" cmfb_pm "the OTA's common-mode loop through its CMFB, same configuration"
        buf "buffer loop" buffer_pm "an output buffer at unity gain driving its filter, the comparator and 2 pF"
    } {
        set mag {}
        set ph {}
        set marks {}
        set notes {}
        foreach pd $data {
            lassign $pd p d
            set c [dict get $p corner]
            set fs [dict get $d frequency]
            set ms [dict get $d m$tag]
            set ps [dict get $d p$tag]
            set file [columns [file join $work loop_${tag}_$c.dat] "f_hz mag_db pm_deg" \
                [lmap f $fs m $ms q $ps {list $f [expr {$m > 0 ? 20 * log10($m) : -400}] $q}]]
            lappend mag "[quote $file] u 1:2 w l lw 1.3 lc rgb '[colour $c]' title '$c'"
            lappend ph "[quote $file] u 1:3 w l lw 1.3 lc rgb '[colour $c]' title '$c'"
            set x [crossover $fs $ms $ps]
            set pm {}
            foreach v [values_of $row] {
                if {[dict get $v run dir] eq [dict get $p run dir]
                        && [dict get $v w folder] eq [file tail [dict get $p dir]]} {
                    set pm [dict get $v value]
                }
            }
            if {[llength $x]} {
                lappend marks [list [lindex $x 0] [lindex $x 1] $c]
                lappend notes [format "%s: unity gain at %s, phase margin %s" $c [hz [lindex $x 0]] \
                    [expr {$pm eq "" ? "not printed" : [format "%.1f deg" $pm]}]]
            } else {
                lappend notes "$c: |T| never falls through 1"
            }
        }
        set bar [dict get $ctx rows $row min]
        set body [list "set multiplot layout 2,1" "set logscale x" "set format x '%.0s%cHz'" \
            "set lmargin 10" "set xrange \[100:1e9\]" \
            "set ylabel '|T| (dB)'" "set title '[string totitle $name]: $row'" "set format y '%g'" \
            "set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead lc rgb '#999999'" \
            "set key top right" "plot [join $mag {, }]" "unset arrow 1" "unset title" \
            "set ylabel '180 + arg T (deg)'" "set key bottom left"]
        if {$bar ne ""} {
            lappend body "set arrow 2 from graph 0, first $bar to graph 1, first $bar nohead lw 1.5 dt 2 lc rgb '#c00000'"
        }
        set k 0
        foreach mk $marks {
            lassign $mk f q c
            lappend body "set object [incr k 10] circle at first $f, first $q size screen 0.006 fc rgb '[colour $c]' fs solid"
        }
        lappend body "plot [join $ph {, }]" "unset multiplot"
        plot $work loop_$tag [join $body \n]
        lappend out [dict create png loop_$tag.png title "Loop gain: $name" caption \
            "Loop gain T of $title (tb/loop.sp, Middlebrook's double injection on the frozen circuit):\
            |T| (top) and 180 degrees + arg T (bottom), which at the unity-gain frequency (dots) is the\
            phase margin; dashed, the row's limit ([expr {$bar eq "" ? "none" : "[format %g $bar] deg"}]).\
            [join $notes {; }]. [provenance loop $points]"]
    }
    return $out
}

# A frequency to three digits in Hz, kHz, MHz or GHz.
proc datasheet::hz {f} {
    set f [format %.3g $f]
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz} {
        if {$f >= $scale} {return "[format %.3g [expr {$f / $scale}]] $unit"}
    }
    return "[format %.3g $f] Hz"
}

proc datasheet::plot_noise {work} {
    set points [points noise {noise}]
    set left {}
    set right {}
    set notes {}
    foreach p $points {
        set c [dict get $p corner]
        set col [colour $c]
        foreach {tag dt what} {a 1 "A, reset sample" h 2 "H, signal sample" out 1 "output buffers"} {
            set d [read_spectrum [file join [dict get $p dir] noise_$tag.dat]]
            if {![dict exists $d onoise_spectrum]} {error "[file join [dict get $p dir] noise_$tag.dat] has no vector onoise_spectrum"}
            set file [columns [file join $work noise_${tag}_$c.dat] "f_hz nv_per_rthz" \
                [lmap f [dict get $d frequency] v [dict get $d onoise_spectrum] {list $f [expr {1e9 * $v}]}]]
            set line "[quote $file] u 1:2 w l lw 1.3 dt $dt lc rgb '$col' title '$c, $what'"
            if {$tag eq "out"} {lappend right $line} else {lappend left $line}
        }
        lappend notes [format "%s: %.1f uV rms" $c [dict get $p v value]]
    }
    plot $work noise [join [list \
        "set multiplot layout 1,2" "set logscale xy" "set format x '%.0s%cHz'" "set format y '%g'" \
        "set xlabel 'frequency'" "set ylabel 'noise (nV/sqrt(Hz))'" "set autoscale xfix" \
        "set title 'Sampled nodes, fclk/2 to 1 GHz'" "set key bottom left" "set xtics 100" \
        "plot [join $left {, }]" \
        "set title 'Output buffers and filters, 0.1 to 200 Hz'" "set ylabel ''" "set key top right" "set xtics 10" \
        "plot [join $right {, }]" "unset multiplot"] \n]
    return [dict create png noise.png title "Noise (estimate)" caption \
        "The .noise spectra behind the noise row, an ESTIMATE: ngspice has no periodic noise\
        analysis, so tb/noise.sp runs .noise on the circuit frozen in each phase and folds the\
        sampling in by hand. Left: the noise on the CDS nodes A in the auto-zero state (the reset\
        sample stored on the auto-zero capacitors) and on the held nodes H in phase 2 (the signal\
        sample), each integrated over fclk/2..1 GHz and folded into 0.1..200 Hz by the sampling at\
        fclk; right: the output buffers' and filters' own noise at OUTP - OUTN in 0.1..200 Hz.\
        Noise below fclk/2 (the OTA's 1/f noise), which CDS cancels to first order, is left out.\
        The estimate in 0.1..200 Hz: [join $notes {; }]. [provenance noise $points]"]
}

# ------------------------------------------------------------------------ the tables

# A row's limits in words: -3..3 %, +-3 %, >= 60 deg, <= 0.5 % FS, = 0 count, or none.
proc datasheet::limit {row} {
    set lo [dict get $row min]
    set hi [dict get $row max]
    if {$lo ne "" && $hi ne ""} {
        set text [expr {$lo == $hi ? "= [format %g $lo]"
            : $lo == -$hi ? "+-[format %g $hi]" : "[format %g $lo]..[format %g $hi]"}]
    } elseif {$lo ne ""} {
        set text ">= [format %g $lo]"
    } elseif {$hi ne ""} {
        set text "<= [format %g $hi]"
    } else {
        return "none"
    }
    return [string trim "$text [dict get $row unit]"]
}

# met, missed or measured: every value of the row against its limits.
proc datasheet::status {row numbers} {
    set lo [dict get $row min]
    set hi [dict get $row max]
    if {![llength $numbers]} {return "no value"}
    if {$lo eq "" && $hi eq ""} {set s measured} else {
        set s met
        foreach x $numbers {
            if {($lo ne "" && $x < $lo) || ($hi ne "" && $x > $hi)} {set s missed}
        }
    }
    return $s
}

# The text of report.json's item for ROW (why it has no value), or "".
proc datasheet::item_text {row} {
    variable ctx
    foreach run [dict get $ctx runs] {
        if {[dict get $run kind] ne "signoff"} continue
        set checks [dict get $run report checks]
        if {![dict exists $checks spec items]} continue
        foreach item [dict get $checks spec items] {
            if {[dict exists $item name] && [dict get $item name] eq $row && [dict exists $item text]} {
                return [dict get $item text]
            }
        }
    }
    return ""
}

proc datasheet::cell {text} {string map {| \\| \n " "} $text}

# table ROWS -- the markdown table of these rows: limit, conditions, one column a corner, the
# source of the figures and the status.
proc datasheet::table {names} {
    variable ctx
    set corners [dict keys [dict get $ctx corners]]
    set lines [list "| row | figure | limit | conditions | [join $corners { | }] | source | status |" \
        "|[string repeat ---| [expr {6 + [llength $corners]}]]"]
    foreach name $names {
        set row [dict get $ctx rows $name]
        set vs [values_of $name]
        set conds {}
        set sources {}
        set by [dict create]
        foreach v $vs {
            set cd [conditions [dict get $v w]]
            if {$cd ne "" && $cd ni $conds} {lappend conds $cd}
            set b [lindex [split [dict get $row figure] .] 0]
            set s [origin [dict get $v run dir] $b [dict get $v netlist]]
            if {$s ni $sources} {lappend sources $s}
            dict lappend by [dict get $v w corner] [format %.4g [dict get $v value]]
        }
        foreach c [dict keys $by] {
            if {$c ni $corners} {error "row $name has a value at corner $c, which no configuration names"}
        }
        set status [status $row [lmap v $vs {dict get $v value}]]
        if {$status eq "no value" && [set why [item_text $name]] ne ""} {
            append status ": [string range $why 0 120][expr {[string length $why] > 120 ? {...} : {}}]"
        }
        if {[dict get $row stretch]} {append status " (stretch)"}
        set cols [lmap c $corners {expr {[dict exists $by $c] ? [join [dict get $by $c] {, }] : "-"}}]
        lappend lines "| $name | [cell [dict get $row figure]] | [cell [limit $row]] |\
            [cell [join $conds {; }]] | [join $cols { | }] | [cell [join $sources {; }]] | [cell $status] |"
    }
    return [join $lines \n]
}

# The ports of the rocap subcircuit in spice/rocap.spice, which must be those described here.
proc datasheet::pin_table {} {
    variable root
    variable pins
    set file [file join $root spice rocap.spice]
    set text [string map [list "\n+" " "] [slurp $file "top netlist"]]
    if {![regexp -line -nocase {^\.subckt\s+rocap\s+(.*)$} $text - ports]} {error "$file has no .subckt rocap"}
    set ports [regexp -all -inline {\S+} $ports]
    if {$ports ne [dict keys $pins]} {
        error "the ports of $file ([join $ports]) are not the ones the datasheet describes ([join [dict keys $pins]])"
    }
    set lines [list "| pin | function |" "|---|---|"]
    dict for {pin text} $pins {lappend lines "| $pin | $text |"}
    return [join $lines \n]
}

proc datasheet::corner_text {} {
    variable ctx
    set out {}
    dict for {name c} [dict get $ctx corners] {
        set extra {}
        foreach k {res cap} {
            if {[dict get $c $k] ne ""} {lappend extra "$k [dict get $c $k]"}
        }
        lappend out "$name ([join [list [dict get $c process] "[format %g [dict get $c vdd]] V" \
            "[format %g [dict get $c temp]] C" {*}$extra] {, }])"
    }
    return [join $out "; "]
}

# The path of FILE as seen from the folder DIR (both absolute).
proc datasheet::relative {dir file} {
    set a [file split [file normalize $dir]]
    set b [file split [file normalize $file]]
    set n 0
    while {$n < [llength $a] && $n < [llength $b] - 1 && [lindex $a $n] eq [lindex $b $n]} {incr n}
    set up [lrepeat [expr {[llength $a] - $n}] ..]
    return [join [concat $up [lrange $b $n end]] /]
}

proc datasheet::git_commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {error "git rev-parse --short HEAD failed: $commit"}
    return [string trim $commit]
}

# markdown FIGURES -- the datasheet's text, with FIGURES {title path caption ?width?} each.
proc datasheet::markdown {figures} {
    variable ctx
    variable generator
    variable root
    set model {}
    set spec {}
    dict for {name row} [dict get $ctx rows] {
        set b [lindex [split [dict get $row figure] .] 0]
        set vs [values_of $name]
        set is_model [expr {$b in {model trimcal}}]
        foreach v $vs {
            if {[origin [dict get $v run dir] $b [dict get $v netlist]] eq "model"} {set is_model 1}
        }
        if {$is_model} {lappend model $name} else {lappend spec $name}
    }
    set runs [lmap r [dict get $ctx runs] {string cat "- " [describe $r]}]
    set configs [join [lmap f [dict get $ctx configs] {string cat `[show $f]`}] ", "]
    set md {}
    lappend md "<!-- Generated by $generator (make datasheet) from [join [lmap r [dict get $ctx runs] {show [dict get $r dir]}] {, }];\
        edit the script, not this file. -->" ""
    lappend md "# Rocap datasheet" "" \
        "Rocap is a self-calibrating switched-capacitor readout IP for a MEMS capacitive half-bridge\
        accelerometer (C1 = C0 + dC, C2 = C0 - dC, C0 = 5 pF) in IHP SG13G2: sg13_lv devices and\
        cap_cmim, 1.08-1.32 V, -40 to 85 C. Its fully differential output is\
        Vout = V(OUTP) - V(OUTN) = 2*dC*Vp/Cf (120 mV at dC = 100 fF, Vp = 0.6 V, Cf = 1 pF), positive\
        for C1 > C2. At power-up a successive-approximation search (rtl/rocap_cal.sv) nulls the\
        sensor's C1 - C2 imbalance with an on-chip trim array of 31 x 10 fF and a sign. Correlated\
        double sampling subtracts the OTA's offset and 1/f noise, stored on auto-zero capacitors in\
        the reset phase, from the sense phase's sample." ""
    lappend md "## Pins" "" "Ports of spice/rocap.spice:" "" [pin_table] "" \
        "The calibration logic (rtl/rocap_cal.sv) is clocked by PH1, reads CMPO and drives T5..T0,\
        CALF and done. Hold its RST_N low for at least 8 clock periods after VDD is valid, with CLK\
        running; the calibration then ends within 16 periods and the code holds until the next reset." ""
    set sims [llength [lsearch -all -exact [lmap r [dict get $ctx runs] {dict get $r kind}] sim]]
    if {$sims} {
        lappend runs "" "[expr {$sims == [llength $runs] ? "All of these are" : "$sims of these are"}]\
            runs of single benches by `signoff sim`, not a sign-off: they judge no verdict, and a row\
            that none of them ran has no value below."
    }
    lappend md "## Runs" "" {*}$runs "" \
        "Corners: [corner_text]. Rows and limits: $configs. Git commit at generation:\
        [dict get $ctx commit] ([date [dict get $ctx now]])." ""
    lappend md "## Specification" "" \
        "Every figure of every row in these runs (spec/values.csv), by corner; a row measured at several\
        conditions or as a statistic lists its values in the order of its conditions; \"-\" is no\
        value at that corner in these runs. Source: the\
        netlists the figures come from (values.csv's netlist column and the run's cells.spice):\
        \"schematic, core extracted\" is the whole IP with the drawn core as extracted from its\
        layout and every other block from its schematic. Status is each row's values against its\
        limits; stretch rows gate nothing." "" [table $spec] ""
    lappend md "## Real-number model" "" \
        "Rows of the real-number model (model/rocap_model.sv), whose parameters come from block\
        benches at each corner (tb/model/, scripts/model.tcl)." "" [table $model] ""
    lappend md "## Curves" ""
    foreach f $figures {
        # a tall picture is shown narrower than its file
        set image [expr {[dict exists $f width]
            ? "<img src=\"[dict get $f path]\" alt=\"[dict get $f title]\" width=\"[dict get $f width]\">"
            : "!\[[dict get $f title]\]([dict get $f path])"}]
        lappend md "### [dict get $f title]" "" $image "" [dict get $f caption] ""
    }
    lappend md "## Notes on estimates" "" \
        "- Noise: an estimate from .noise on frozen circuits with the sampling folded in by hand\
        (tb/noise.sp); ngspice has no periodic noise analysis, and the row is a stretch row." \
        "- Offset and comparator offset: mean -/+ 3 sigma over fixed-seed mismatch samples, not every\
        possible die." \
        "- Residual against imbalance: the curve is the real-number model at each corner's\
        block-bench parameters; only the points at +230 and -170 fF are transistor-level runs." \
        "- Loop gains: small-signal ac on circuits frozen in one phase, not the switched circuit." \
        "- Rows whose source says \"schematic\" alone were simulated with no extracted layout." ""
    return [join $md \n]
}

# The layout's figure; DOC is the datasheet's folder, from which its path is given.
proc datasheet::layout_figure {doc} {
    variable ctx
    variable root
    set png [file join $root doc core_layout.png]
    if {![file isfile $png] || ![png::isPNG $png]} {error "no layout picture $png (make layout-png)"}
    set core {}
    foreach r [dict get $ctx runs] {
        if {[dict get $r kind] ne "signoff"} continue
        set checks [dict get $r report checks]
        set found {}
        foreach check {drc lvs} {
            if {[dict exists $checks $check status]} {lappend found "[string toupper $check] [dict get $checks $check status]"}
        }
        if {[llength $found]} {lappend core "[join $found {, }] in the [describe $r]"}
    }
    set state [expr {[llength $core] ? "[join $core {; }]." : "No sign-off run among these judged its DRC and LVS."}]
    if {[catch {exec git -C $root log -1 --format=%h -- doc/core_layout.png} commit]} {
        error "git log of doc/core_layout.png failed: $commit"
    }
    set when [expr {$commit eq "" ? "not committed yet" : "last committed in [string trim $commit]"}]
    set info [png::imageInfo $png]
    set w [dict get $info width]
    set h [dict get $info height]
    return [dict create title "Layout of the core" path [relative $doc $png] width 320 caption \
        "The drawn core (OTA, CMFB and CDS: spice/core.spice) as drawn by layout/core.tcl, pictured\
        from build/layout/core.gds by `make layout-png` (layout/png.py), not by this script\
        (doc/core_layout.png, $w x $h pixels, $when). Source: the layout. $state"]
}

# ------------------------------------------------------------------------ main

proc datasheet::main {argv} {
    variable root
    variable ctx
    variable generator
    set out [file join $root doc datasheet.md]
    set plots [file join $root doc plots]
    set work [file join $root build datasheet]
    set configs {}
    set sim 0
    set dirs {}
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -glob -- $a {
            -sim {set sim 1}
            -out - -plots - -work - -config {
                if {![llength $argv]} {error "$a needs a value"}
                set argv [lassign $argv value]
                switch -- $a {
                    -out {set out [file normalize $value]}
                    -plots {set plots [file normalize $value]}
                    -work {set work [file normalize $value]}
                    -config {lappend configs [file normalize $value]}
                }
            }
            -* {error "unknown option $a (-sim, -out FILE, -plots DIR, -work DIR, -config FILE)"}
            default {lappend dirs [file normalize $a]}
        }
    }
    if {![llength $configs]} {set configs [list [file join $root signoff rocap.toml] [file join $root signoff core.toml]]}
    if {![llength $dirs]} {set dirs [list [file join $root build signoff rocap] [file join $root build signoff core]]}
    gnuplot

    # rows and corners of every configuration
    set rows [dict create]
    set corners [dict create]
    foreach f $configs {
        set tables [read_config $f]
        dict for {name row} [rows $tables] {
            if {[dict exists $rows $name]} {
                if {[dict get $rows $name figure] ne [dict get $row figure]} {
                    error "row $name is [dict get $rows $name figure] in [dict get $rows $name config] and [dict get $row figure] in [dict get $row config]"
                }
                continue
            }
            dict set rows $name $row
        }
        dict for {name c} [corners $tables] {
            if {[dict exists $corners $name] && [dict get $corners $name] ne $c} {
                error "corner $name differs between the configurations"
            }
            dict set corners $name $c
        }
    }
    # the runs and their values
    set runs {}
    set values {}
    set seen [dict create]
    foreach dir $dirs {
        set run [run $dir $sim]
        lappend runs $run
        set file [file join $dir spec values.csv]
        foreach v [read_values $file] {
            set name [dict get $v row]
            if {![dict exists $rows $name]} {
                error "$file: row $name is in no configuration ([join [lmap f $configs {show $f}] {, }])"
            }
            set unit [dict get $rows $name unit]
            if {[dict get $v unit] ne $unit} {
                error "$file: row $name is in \"[dict get $v unit]\", its configuration says \"$unit\""
            }
            # one row at one place from two folders is refused; one folder may give a row
            # several values there (a statistic's two bounds, mean -+ 3 sigma)
            set key [list $name [dict get $v where]]
            if {[dict exists $seen $key] && [dict get $seen $key] ne $dir} {
                error "row $name at [dict get $v where] has a value in both [show [dict get $seen $key]] and [show $dir]"
            }
            dict set seen $key $dir
            dict set v run $run
            dict set v w [where [dict get $v where]]
            lappend values $v
        }
    }
    set ctx [dict create rows $rows corners $corners runs $runs values $values configs $configs \
        commit [git_commit] now [clock seconds]]

    file delete -force $work
    file mkdir $work
    set figures {}
    foreach f [list [plot_transfer $work] [plot_residual $work] {*}[plot_loops $work] [plot_noise $work]] {
        dict set f path [relative [file dirname $out] [file join $plots [dict get $f png]]]
        lappend figures $f
    }
    set figures [linsert $figures 0 [layout_figure [file dirname $out]]]
    set text [markdown $figures]

    # into place only now that everything was made
    set pngs {}
    foreach f $figures {
        if {[dict exists $f png]} {lappend pngs [dict get $f png]}
    }
    file mkdir $plots
    foreach png $pngs {
        set made [file join $work $png]
        png::addComment $made Software "generated by $generator"
        file copy -force $made [file join $plots $png]
    }
    # plots of an earlier run of this script that it makes no more
    foreach old [glob -nocomplain -directory $plots *.png] {
        if {[file tail $old] in $pngs} continue
        if {![catch {png::getComments $old} comments]
                && [lsearch -exact [concat {*}$comments] "generated by $generator"] >= 0} {
            file delete $old
        }
    }
    set fd [open $out w]
    puts -nonewline $fd $text
    close $fd
    puts "datasheet.tcl: wrote [show $out] and [llength $pngs] plots in [show $plots]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
    exit 0
}
