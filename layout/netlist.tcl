# netlist.tcl -- reads the core's SPICE subcircuits and flattens them into the devices that
# the layout draws. Plain Tcl (no Magic), so that tclsh and tcltest can run it too.
#
#   netlist::read FILE ...        {subckt {ports {..} elements {{name nodes model params} ..}} ..}
#   netlist::flatten SUBCKTS TOP  the devices of TOP as a dict KEY -> {model nodes params}
#                                 KEY is INSTANCE.DEVICE (xota.XM1); nets inside an instance that
#                                 are not its ports become INSTANCE_NET (xota_VBP), as in
#                                 signoff's flat extraction (x1/n becomes x1_n)
#   netlist::value TEXT           a SPICE number (48u, 0.13u, 12.9u) in SI units
#
# Devices: sg13_lv_nmos and sg13_lv_pmos (nodes d g s b; w total, l, ng fingers) and cap_cmim
# (nodes top bottom; w, l). Any other element, an ideal one (C, R, ...) included, is an error:
# LVS refuses ideal elements, and the layout has no drawing rule for it.

namespace eval netlist {
    variable devices {sg13_lv_nmos sg13_lv_pmos cap_cmim}
}

proc netlist::value {text} {
    set t [string tolower [string trim $text]]
    array set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?} $t - num suffix]} {
        error "netlist: '$text' is not a number"
    }
    if {$suffix eq ""} {return [expr {double($num)}]}
    return [expr {$num * $scale($suffix)}]
}

# Logical lines: comments dropped, '+' continuations joined, inline '$' and ';' comments cut.
proc netlist::lines {text} {
    set out {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s[$;].*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {![llength $out]} {error "netlist: continuation line with nothing before it: $raw"}
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

proc netlist::read {args} {
    set subckts [dict create]
    foreach file $args {
        set fd [open $file]
        set text [::read $fd]
        close $fd
        set current ""
        foreach line [lines $text] {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set current [lindex $words 1]
                set ports {}
                foreach w [lrange $words 2 end] {
                    if {[string first = $w] >= 0} break
                    lappend ports $w
                }
                dict set subckts $current [dict create ports $ports elements {} file $file]
            } elseif {$first eq ".ends"} {
                set current ""
            } elseif {[string index $first 0] eq "."} {
                continue
            } elseif {$current ne ""} {
                dict with subckts $current {lappend elements [element $words $file]}
            }
        }
    }
    return $subckts
}

# One element line: {name nodes model params}. For an X line the model is the last word that
# is no name=value; for others (C, R, ...) the model is "" (an ideal element).
proc netlist::element {words file} {
    set name [lindex $words 0]
    set params [dict create]
    set plain {}
    foreach w [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $w - k v]} {
            dict set params [string tolower $k] $v
        } else {
            lappend plain $w
        }
    }
    if {[string match -nocase x* $name]} {
        return [list $name [lrange $plain 0 end-1] [lindex $plain end] $params]
    }
    return [list $name $plain "" $params]
}

proc netlist::flatten {subckts top {prefix ""} {netmap {}}} {
    variable devices
    if {![dict exists $subckts $top]} {error "netlist: no subcircuit $top in the files read"}
    set ports [dict get $subckts $top ports]
    if {$netmap eq ""} {
        foreach p $ports {dict set netmap $p $p}
    }
    set out [dict create]
    foreach el [dict get $subckts $top elements] {
        lassign $el name nodes model params
        set key [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        set nets {}
        foreach n $nodes {lappend nets [net $netmap $prefix $n]}
        if {$model eq ""} {
            error "netlist: $key in $top is an ideal element ([join $nodes { }]); LVS refuses\
                ideal elements and the layout draws none: remove it from\
                [file tail [dict get $subckts $top file]]"
        }
        if {[lsearch -exact $devices $model] >= 0} {
            dict set out $key [device $key $model $nets $params]
        } elseif {[dict exists $subckts $model]} {
            set sub [dict get $subckts $model ports]
            if {[llength $sub] != [llength $nets]} {
                error "netlist: $key has [llength $nets] nodes, $model has [llength $sub] ports"
            }
            set map [dict create]
            foreach p $sub n $nets {dict set map $p $n}
            set out [dict merge $out [flatten $subckts $model $key $map]]
        } else {
            error "netlist: $key uses $model, which is no subcircuit read and no device drawn\
                (sg13_lv_nmos, sg13_lv_pmos, cap_cmim)"
        }
    }
    return $out
}

# A net inside an instance: its port's net outside, or INSTANCE_NET (xota_VBP).
proc netlist::net {netmap prefix n} {
    if {[dict exists $netmap $n]} {return [dict get $netmap $n]}
    if {$prefix eq ""} {return $n}
    return "[string map {. _} $prefix]_$n"
}

# A drawn device: model, nodes, and w l (um, w per finger for MOS) and ng.
proc netlist::device {key model nets params} {
    foreach p {w l} {
        if {![dict exists $params $p]} {error "netlist: $key ($model) has no $p"}
    }
    set w [expr {[value [dict get $params w]] * 1e6}]
    set l [expr {[value [dict get $params l]] * 1e6}]
    if {[dict exists $params m] && [value [dict get $params m]] != 1} {
        error "netlist: $key has m=[dict get $params m]; draw units as separate instances"
    }
    if {$model eq "cap_cmim"} {
        if {[llength $nets] != 2} {error "netlist: $key (cap_cmim) needs 2 nodes"}
        return [dict create model $model nets $nets w [expr {round($w*200)/200.0}] \
            l [expr {round($l*200)/200.0}] ng 1]
    }
    if {[llength $nets] != 4} {error "netlist: $key ($model) needs 4 nodes (d g s b)"}
    set ng [expr {[dict exists $params ng] ? int([value [dict get $params ng]]) : 1}]
    if {$ng < 1} {error "netlist: $key has ng=$ng"}
    # Fingers are drawn on a 5 nm grid: w per finger must fall on it.
    set wf [expr {$w / $ng}]
    if {abs($wf*200 - round($wf*200)) > 1e-6} {
        error "netlist: $key has w/ng = $wf um, not on the 5 nm grid"
    }
    return [dict create model $model nets $nets w [expr {round($wf*200)/200.0}] \
        l [expr {round($l*200)/200.0}] ng $ng]
}
