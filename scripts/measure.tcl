# measure.tcl -- measurement procedures for Rocap's ngspice benches.
#
# The benches write one data file with `set wr_singlescale`, `set wr_vecnames` and
# `wrdata NAME.dat vec ...`: a header line of vector names, the first `time`, then one row of
# numbers per time point. They print their parameters on the log as `name = number`.
# These procedures read both and reduce the waveforms to the figures of the specification:
# means over whole clock periods (so that neither ripple nor a partial period enters them),
# incremental gain and span errors, nonlinearity against a least-squares line, and the
# calibration's timing. Every procedure fails with a message rather than return a figure
# from data it cannot trust.

package require Tcl 8.6
package provide rocap::measure 1.0

namespace eval rocap {
    namespace export read_data read_log mean segments settled gain_error span_error \
        line full_scale inl_pct crossing periods

    # A number as ngspice writes it: decimal, optional exponent; no hex, nan or inf.
    variable num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Fails unless VALUE is a finite decimal number; WHAT names it in the message. A leading zero
# is refused, since Tcl would read 010 as octal.
proc rocap::number {value what} {
    variable num
    if {![regexp "^$num\$" $value] || [regexp {^[-+]?0[0-9]} $value]
            || [catch {expr {double($value)}} x]
            || $x != $x || abs($x) > 1.7976931348623157e308} {
        error "$what: \"$value\" is not a number"
    }
    return $x
}

# read_data FILE ?-until T? -- the vectors of a wrdata file as a dict {name -> numbers}.
# With -until, the run must have reached time T (a run cut short fails).
proc rocap::read_data {file args} {
    variable num
    set until {}
    while {[llength $args]} {
        set args [lassign $args opt]
        switch -- $opt {
            -until {
                if {![llength $args]} {error "read_data: -until needs a time"}
                set args [lassign $args until]
                set until [number $until "read_data: -until"]
            }
            default {error "read_data: unknown option \"$opt\" (-until T)"}
        }
    }
    if {![file isfile $file]} {error "read_data: no data file $file"}
    if {[catch {open $file r} fd]} {error "read_data: cannot read $file: $fd"}
    set text [read $fd]
    close $fd
    if {[string trim $text] eq ""} {error "read_data: $file is empty"}

    set lines [split $text \n]
    # The header is the first line that is not blank.
    set n 0
    while {[string trim [lindex $lines $n]] eq ""} {incr n}
    set names [regexp -all -inline {\S+} [lindex $lines $n]]
    if {[lindex $names 0] ne "time"} {
        error "read_data: $file has no header of vector names starting with time\
            (first line: [string range [lindex $lines $n] 0 60])"
    }
    foreach name $names {
        if {[regexp "^$num\$" $name]} {error "read_data: $file: header holds a number ($name)"}
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "read_data: $file: a vector name appears twice in the header"
    }
    set width [llength $names]
    # Only digits, signs, points, exponents and blanks may follow the header: no nan, inf,
    # hex or stray text. Then every row is a list of WIDTH fields, each a decimal number.
    set body [lrange $lines [expr {$n + 1}] end]
    set rest [join $body \n]
    if {[regexp -indices {[^-+.0-9eE \t\r\n]} $rest where]} {
        set at [lindex $where 0]
        while {$at > 0 && ![string is space [string index $rest $at-1]]} {incr at -1}
        regexp -start $at {\S+} $rest bad
        error "read_data: $file holds a field that is not a number ($bad)"
    }
    set rows 0
    foreach line $body {
        incr n
        set fields [llength $line]
        if {$fields == 0} continue
        if {$fields != $width} {
            error "read_data: $file line [expr {$n + 1}] has $fields fields, not $width (truncated?)"
        }
        incr rows
    }
    set all [concat {*}$body]
    # Tcl would read a leading zero as octal.
    if {[regexp {(?:^|\s)([-+]?0[0-9]\S*)} $all - bad]} {
        error "read_data: $file: \"$bad\" is not a number"
    }
    foreach field [regexp -all -inline {\S*[eE]\+?[0-9]{3,}} $all] {
        number $field "read_data: $file"
    }
    # Split the rows into columns and check each field, in a loop compiled for this width.
    set k 0
    set vars [lmap name $names {string cat v [incr k]}]
    set loop [string map [list @VARS@ $vars \
        @INIT@ [join [lmap v $vars {string cat "set c$v {}"}] \n] \
        @CHECK@ [join [lmap v $vars {string cat {[string is double -strict $} $v {]}}] " && "] \
        @LIST@ [join [lmap v $vars {string cat {$} $v}]] \
        @APPEND@ [join [lmap v $vars {string cat "lappend c$v \$$v"}] \n] \
        @COLUMNS@ [join [lmap v $vars {string cat {$c} $v}]]] {
        @INIT@
        foreach {@VARS@} $all {
            if {!(@CHECK@)} {
                foreach f [list @LIST@] {
                    if {![string is double -strict $f]} {return -code error $f}
                }
            }
            @APPEND@
        }
        list @COLUMNS@
    }]
    if {[catch {apply [list all $loop] $all} columns]} {
        error "read_data: $file: \"$columns\" is not a number"
    }
    if {$rows < 2} {error "read_data: $file has $rows row(s) of data, fewer than 2"}
    # Every data line as wrdata writes it: WIDTH fields of printf's "% .Ne" (sign or blank, one
    # digit, a point, N digits, an exponent of two or three digits), N the same throughout, so a
    # last line cut to a shorter number that still parses fails; and the file ends with the
    # newline that ends its last line (a file cut at a field's end fails too).
    set first [lindex $body 0]
    if {![regexp {^[ \t]*-?[0-9]\.([0-9]+)e[-+][0-9]{2,3}(?:[ \t]|$)} $first - digits]} {
        error "read_data: $file: the first row is not in wrdata's format (% .Ne fields): [string range $first 0 60]"
    }
    set field "-?\[0-9\]\\.\[0-9\]{[string length $digits]}e\[-+\]\[0-9\]{2,3}"
    set row "^\[ \t\]*${field}(?:\[ \t\]+${field}){[expr {$width - 1}]}\[ \t\]*\$"
    set lineno [expr {[llength $lines] - [llength $body]}]
    set last [expr {[llength $body] - 1}]
    if {[lindex $body end] eq ""} {incr last -1}
    foreach line [lrange $body 0 $last] {
        incr lineno
        if {![regexp $row $line]} {
            error "read_data: $file line $lineno is not in wrdata's format ($width fields of\
                % .[string length $digits]e): [string range $line 0 80]"
        }
    }
    if {[string index $text end] ne "\n"} {
        error "read_data: $file does not end with a newline: its last line may be cut short"
    }
    # Time must not decrease. Two rows may print the same time: the benches' breakpoints make
    # steps under 0.1 ps, below wrdata's ten digits; the first of such rows is kept.
    set time [lindex $columns 0]
    set prev [lindex $time 0]
    set drop {}
    set k 0
    foreach t [lrange $time 1 end] {
        incr k
        if {$t < $prev} {error "read_data: $file: time decreases at row [expr {$k + 1}] ($t after $prev)"}
        if {$t == $prev} {lappend drop $k}
        set prev $t
    }
    foreach k [lreverse $drop] {
        set columns [lmap column $columns {lreplace $column $k $k}]
    }
    if {[llength [lindex $columns 0]] < 2} {error "read_data: $file has fewer than 2 distinct times"}
    if {$until ne "" && $prev < $until - 1e-9 * abs($until)} {
        error "read_data: $file ends at $prev s, before $until s: the run was cut short"
    }
    set data [dict create]
    foreach name $names column $columns {dict set data $name $column}
    return $data
}

# read_log FILE NAMES -- dict {name -> the last value printed as `name = number`}.
proc rocap::read_log {file names} {
    if {![file isfile $file]} {error "read_log: no log $file"}
    if {[catch {open $file r} fd]} {error "read_log: cannot read $file: $fd"}
    set text [read $fd]
    close $fd
    set values [dict create]
    foreach name $names {
        set last {}
        foreach {- value} [regexp -all -inline -line -nocase \
                "^\\s*[regsub -all {\W} $name {\\&}]\\s*=\\s*(\\S+)" $text] {
            set last $value
        }
        if {$last eq ""} {error "read_log: $file prints no \"$name = number\""}
        dict set values $name [number $last "read_log: $file: $name"]
    }
    return $values
}

# The data's time vector and vector VEC, checked.
proc rocap::vectors {data vec} {
    if {![dict exists $data $vec]} {
        error "no vector \"$vec\" in the data (have: [dict keys $data])"
    }
    return [list [dict get $data time] [dict get $data $vec]]
}

# Value of the piecewise-linear waveform (TS, VS) at time T, with I the last index whose
# time is at most T.
proc rocap::interp {ts vs i t} {
    set t0 [lindex $ts $i]
    if {$t == $t0 || $i == [llength $ts] - 1} {return [lindex $vs $i]}
    set t1 [lindex $ts $i+1]
    set v0 [lindex $vs $i]
    return [expr {$v0 + ([lindex $vs $i+1] - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# mean DATA VEC T0 T1 -- time-weighted (trapezoid) mean of VEC over [T0, T1].
proc rocap::mean {data vec t0 t1} {
    lassign [vectors $data $vec] ts vs
    set t0 [number $t0 "mean: T0"]
    set t1 [number $t1 "mean: T1"]
    set first [lindex $ts 0]
    set last [lindex $ts end]
    if {!($t1 > $t0)} {error "mean: empty window \[$t0, $t1\]"}
    # Rounding of times computed from periods is forgiven.
    set slack [expr {1e-9 * ($last - $first)}]
    if {$t0 < $first && $t0 >= $first - $slack} {set t0 [expr {double($first)}]}
    if {$t1 > $last && $t1 <= $last + $slack} {set t1 [expr {double($last)}]}
    if {$t0 < $first || $t1 > $last} {
        error "mean: window \[$t0, $t1\] is not inside the data \[$first, $last\]"
    }
    set i0 [lsearch -bisect -real -increasing $ts $t0]
    set i1 [lsearch -bisect -real -increasing $ts $t1]
    set pt $t0
    set pv [interp $ts $vs $i0 $t0]
    set area 0.0
    for {set i [expr {$i0 + 1}]} {$i <= $i1} {incr i} {
        set t [lindex $ts $i]
        set v [lindex $vs $i]
        set area [expr {$area + 0.5 * ($v + $pv) * ($t - $pt)}]
        set pt $t
        set pv $v
    }
    if {$t1 > $pt} {
        set v [interp $ts $vs $i1 $t1]
        set area [expr {$area + 0.5 * ($v + $pv) * ($t1 - $pt)}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# segments DATA VEC -- the runs where VEC holds one value: list of {value t_start t_end}.
# Samples within a step's edge are runs of one point and no length; they are left out.
proc rocap::segments {data vec} {
    lassign [vectors $data $vec] ts vs
    set big 0.0
    foreach v $vs {if {abs($v) > $big} {set big [expr {abs($v)}]}}
    set tol [expr {1e-6 * $big}]
    set out {}
    set start 0
    set n [llength $vs]
    for {set i 1} {$i <= $n} {incr i} {
        if {$i < $n && abs([lindex $vs $i] - [lindex $vs $start]) <= $tol} continue
        set end [expr {$i - 1}]
        if {$end > $start} {
            lappend out [list [lindex $vs $start] [lindex $ts $start] [lindex $ts $end]]
        }
        set start $i
    }
    return $out
}

# settled DATA VEC SEGMENT PERIOD SKIP -- mean of VEC over the last whole periods of SEGMENT,
# all those that end at the segment's end and begin SKIP periods or more after its start. A
# segment of a stepped level starts once the step's edge has passed (the decks' edges last
# 100 ns), so the periods are counted with up to 5 % of a period short (2.5 % is 100 ns at
# 250 kHz): a level of 5 periods from the step's start, SKIP = 4, gives its last whole period,
# which begins 4 periods after the step began.
proc rocap::settled {data vec segment period skip} {
    if {[llength $segment] != 3} {error "settled: a segment is {value t_start t_end}, not \"$segment\""}
    lassign $segment - ts te
    set ts [number $ts "settled: t_start"]
    set te [number $te "settled: t_end"]
    set period [number $period "settled: PERIOD"]
    if {$period <= 0} {error "settled: PERIOD must be positive"}
    if {![string is integer -strict $skip] || $skip < 0} {
        error "settled: SKIP must be a count of periods, not \"$skip\""
    }
    set whole [expr {int(floor(($te - $ts) / $period - $skip + 0.05))}]
    if {$whole < 1} {
        error "settled: the segment \[$ts, $te\] holds no whole period of $period s after $skip skipped"
    }
    set start [expr {max($ts, $te - $whole * $period)}]
    return [mean $data $vec $start $te]
}

# gain_error VPLUS VZERO DC VP CF -- percent error of the incremental gain against 2*DC*VP/CF.
proc rocap::gain_error {vplus vzero dc vp cf} {
    foreach n {vplus vzero dc vp cf} {set $n [number [set $n] "gain_error: [string toupper $n]"]}
    if {$dc == 0 || $vp <= 0 || $cf <= 0} {error "gain_error: needs DC != 0, VP > 0 and CF > 0"}
    return [expr {(($vplus - $vzero) / (2.0 * $dc * $vp / $cf) - 1.0) * 100.0}]
}

# span_error VPLUS VMINUS DC VP CF -- percent error of the span V(+DC) - V(-DC) against 4*DC*VP/CF.
proc rocap::span_error {vplus vminus dc vp cf} {
    foreach n {vplus vminus dc vp cf} {set $n [number [set $n] "span_error: [string toupper $n]"]}
    if {$dc <= 0 || $vp <= 0 || $cf <= 0} {error "span_error: needs DC > 0, VP > 0 and CF > 0"}
    return [expr {(($vplus - $vminus) / (4.0 * $dc * $vp / $cf) - 1.0) * 100.0}]
}

# line XS YS -- the least-squares line through the points: {slope intercept}.
proc rocap::line {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys]} {error "line: [llength $xs] x values against [llength $ys] y values"}
    if {$n < 2} {error "line: $n point(s), fewer than 2"}
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + [number $x "x value"]}]
        set sy [expr {$sy + [number $y "y value"]}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {[llength [lsort -unique -real $xs]] == 1} {error "line: all x values are equal"}
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# full_scale XS YS -- the full scale of nonlinearity: |slope * max(x)| of the least-squares
# line, the output change from 0 to the largest x.
proc rocap::full_scale {xs ys} {
    lassign [line $xs $ys] slope
    set xmax [tcl::mathfunc::max {*}$xs]
    set fs [expr {abs($slope * $xmax)}]
    if {$fs == 0} {error "full scale is zero (slope $slope, largest x $xmax)"}
    return $fs
}

# inl_pct XS YS -- largest deviation from the least-squares line, percent of |slope * max(x)|.
proc rocap::inl_pct {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys]} {error "inl_pct: [llength $xs] x values against [llength $ys] y values"}
    if {$n < 9} {error "inl_pct: $n points, fewer than 9"}
    lassign [line $xs $ys] slope intercept
    if {[catch {full_scale $xs $ys} fs]} {error "inl_pct: $fs"}
    set worst 0.0
    foreach x $xs y $ys {
        set d [expr {abs($y - ($intercept + $slope * $x))}]
        if {$d > $worst} {set worst $d}
    }
    return [expr {100.0 * $worst / $fs}]
}

# crossing DATA VEC LEVEL ?-after T? ?-rising|-falling? -- first time VEC crosses LEVEL.
proc rocap::crossing {data vec level args} {
    set after {}
    set edge both
    while {[llength $args]} {
        set args [lassign $args opt]
        switch -- $opt {
            -after {
                if {![llength $args]} {error "crossing: -after needs a time"}
                set args [lassign $args after]
                set after [number $after "crossing: -after"]
            }
            -rising  {set edge rising}
            -falling {set edge falling}
            default  {error "crossing: unknown option \"$opt\" (-after T, -rising, -falling)"}
        }
    }
    lassign [vectors $data $vec] ts vs
    set level [number $level "crossing: LEVEL"]
    set i 0
    if {$after ne ""} {
        set i [lsearch -bisect -real -increasing $ts $after]
        if {$i < 0} {set i 0}
    }
    set n [llength $ts]
    for {} {$i < $n - 1} {incr i} {
        set v0 [lindex $vs $i]
        set v1 [lindex $vs $i+1]
        if {($edge ne "falling" && $v0 < $level && $v1 >= $level)
                || ($edge ne "rising" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $ts $i]
            set t [expr {$t0 + ([lindex $ts $i+1] - $t0) * ($level - $v0) / ($v1 - $v0)}]
            if {$after eq "" || $t >= $after} {return $t}
        }
    }
    set where [expr {$after eq "" ? "" : " after $after s"}]
    error "crossing: $vec never crosses $level ([expr {$edge eq "both" ? "either way" : $edge}])$where"
}

# periods T_RELEASE T_DONE PERIOD -- whole or started clock periods from release to done.
proc rocap::periods {release done period} {
    set release [number $release "periods: T_RELEASE"]
    set done [number $done "periods: T_DONE"]
    set period [number $period "periods: PERIOD"]
    if {$period <= 0} {error "periods: PERIOD must be positive"}
    if {$done < $release} {error "periods: done at $done s comes before release at $release s"}
    return [expr {int(ceil(($done - $release) / $period - 1e-6))}]
}
