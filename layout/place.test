# place.test -- tcltest cases of the layouts' netlist reader and placement tables
# (layout/netlist.tcl, layout/place.tcl, the comparator's layout/cmp.tcl) and of draw.tcl's unit
# names. Run by `make layout` before Magic draws anything:
#   tclsh layout/place.test
# Exits non-zero when a case fails.
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here netlist.tcl]
source [file join $here place.tcl]
# draw.tcl only defines procedures when sourced; its unit names need no Magic
source [file join $here draw.tcl]

# A small netlist in the core's shape: two matched devices, a dummy's model, a capacitor.
set small {
.subckt top VDD VSS A B
xa VDD VSS A B blk
.ends top
.subckt blk VDD VSS A B
XM1 N1 A VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XM2 N2 B VSS VSS sg13_lv_nmos w=4u l=1u
+ ng=2
XC1 N1 N2 cap_cmim w=10u l=10u
.ends blk
}
set smallfile [makeFile $small small.spice]
set smalldevs [netlist::flatten [netlist::read $smallfile] top]
set smallrows {
    {p nmos {dummy xa.XM1} {abba xa.XM1 xa.XM2} {dummy xa.XM2}}
    {c cap {line xa.XC1}}
}

proc seq {rows name} {
    foreach row $rows {
        if {[lindex $row 0] ne $name} continue
        return [lmap u [lindex $row 2] {
            expr {[dict get $u dummy] ? "dummy" : [dict get $u dev]}}]
    }
}

test value-1 {SPICE numbers with suffixes} -body {
    list [netlist::value 48u] [netlist::value 0.13u] [netlist::value 1meg] [netlist::value 2.5]
} -result {4.8e-5 1.3e-7 1000000.0 2.5}

test flatten-1 {devices are keyed INSTANCE.DEVICE, inner nets INSTANCE_NET, w per finger} -body {
    set d [dict get $smalldevs xa.XM1]
    list [lsort [dict keys $smalldevs]] [dict get $d nets] [dict get $d w] [dict get $d ng]
} -result {{xa.XC1 xa.XM1 xa.XM2} {xa_N1 A VSS VSS} 2.0 2}

test flatten-2 {an ideal element stops the flattening} -body {
    set f [makeFile ".subckt top A B\nXM1 A B A B sg13_lv_nmos w=1u l=1u\nCW A B 1f\n.ends top" ideal.spice]
    netlist::flatten [netlist::read $f] top
} -returnCodes error -match glob -result {*CW in top is an ideal element*}

test flatten-3 {m= is refused} -body {
    set f [makeFile ".subckt top A B\nXM1 A B A B sg13_lv_nmos w=1u l=1u m=2\n.ends top" mult.spice]
    netlist::flatten [netlist::read $f] top
} -returnCodes error -match glob -result {*m=2*}

test units-1 {abba interleaves finger by finger, dummies at the ends} -body {
    seq [place::units $smalldevs $smallrows] p
} -result {dummy xa.XM1 xa.XM2 xa.XM2 xa.XM1 dummy}

test units-2 {a dummy takes its device's size and sits on the row's rail} -body {
    set u [lindex [lindex [place::units $smalldevs $smallrows] 0 2] 0]
    list [dict get $u w] [dict get $u l] [dict get $u nets]
} -result {2.0 1.0 {VSS VSS VSS VSS}}

test units-3 {a capacitor dummy takes its device's size, both plates on VSS} -body {
    set u [lindex [lindex [place::units $smalldevs {{p nmos {abba xa.XM1 xa.XM2}}
        {c cap {dummy xa.XC1} {line xa.XC1}}}] 1 2] 0]
    list [dict get $u dummy] [dict get $u w] [dict get $u nets]
} -result {1 10.0 {VSS VSS}}

test check-1 {a netlist device missing from the table stops the build} -body {
    place::units $smalldevs {{p nmos {line xa.XM1 xa.XM2}}}
} -returnCodes error -match glob -result {*xa.XC1 (cap_cmim) is in the netlist but not in the placement table*}

test check-2 {a table entry missing from the netlist stops the build} -body {
    place::units $smalldevs [linsert $smallrows end {q nmos {line xa.XM9}}]
} -returnCodes error -match glob -result {*xa.XM9 is in the placement table but not in the netlist*}

test check-3 {abba refuses devices of different sizes} -body {
    set f [makeFile ".subckt top A\nXM1 A A A A sg13_lv_nmos w=2u l=1u\nXM2 A A A A sg13_lv_nmos w=3u l=1u\n.ends top" unequal.spice]
    place::units [netlist::flatten [netlist::read $f] top] {{p nmos {abba XM1 XM2}}}
} -returnCodes error -match glob -result {*differ in w*}

test check-4 {a device placed twice, or in a row of the wrong kind, stops the build} -body {
    place::units $smalldevs {{p pmos {line xa.XM1 xa.XM2}} {c cap {line xa.XC1 xa.XC1}}}
} -returnCodes error -match glob -result {*is a sg13_lv_nmos*placed twice*}

test draw-1 {a finger's cell name: unchanged without FETPARAMS, each parameter appended with them} -body {
    list [draw::unitname sg13_lv_nmos 5.0 0.13] \
        [draw::unitname sg13_lv_nmos 5.0 0.13 {viasrc +1 viadrn +1}] \
        [draw::unitname cap_cmim 25.77 25.77 {viasrc +1}]
} -result {u_sg13_lv_nmos_w5p0_l0p13 u_sg13_lv_nmos_w5p0_l0p13_viasrcp1_viadrnp1 u_cap_cmim_w25p77_l25p77}

proc flips {rows name} {
    foreach row $rows {
        if {[lindex $row 0] ne $name} continue
        return [lmap u [lindex $row 2] {expr {[dict exists $u flip] ? [dict get $u flip] : 0}}]
    }
}

test units-4 {flip: each finger mirrored, in the order given} -body {
    set r [place::units $smalldevs {{p nmos {flip xa.XM2 xa.XM1}} {c cap {line xa.XC1}}}]
    list [seq $r p] [flips $r p]
} -result {{xa.XM2 xa.XM2 xa.XM1 xa.XM1} {1 1 1 1}}

test units-5 {abbaflip: abba, every other finger mirrored from the first on} -body {
    set r [place::units $smalldevs {{p nmos {abbaflip xa.XM1 xa.XM2}} {c cap {line xa.XC1}}}]
    list [seq $r p] [flips $r p]
} -result {{xa.XM1 xa.XM2 xa.XM2 xa.XM1} {1 0 1 0}}

test units-6 {mirror: A B, then its mirror image with A and B exchanged} -body {
    set r [place::units $smalldevs {{p nmos {mirror xa.XM1 xa.XM2}} {c cap {line xa.XC1}}}]
    list [seq $r p] [flips $r p]
} -result {{xa.XM1 xa.XM2 xa.XM1 xa.XM2} {0 0 1 1}}

test units-7 {the old styles carry no flip} -body {
    set r [place::units $smalldevs $smallrows]
    lmap u [lindex $r 0 2] {dict exists $u flip}
} -result {0 0 0 0 0 0}

test balance-1 {a pair's tracks get one span, from the first start to the last end} -body {
    place::balance {A {1 5} B {3 9} C {0 2}} {A B}
} -result {A {1 9} B {1 9} C {0 2}}

test balance-2 {a pair with one net missing, and nets in no pair, are left as they are} -body {
    place::balance {A {1 5} C {0 2}} {A B}
} -result {A {1 5} C {0 2}}

# The comparator (layout/cmp.tcl's tables, read without Magic).
source [file join $here cmp.tcl]
set cmpdevs [netlist::flatten [netlist::read [file join $root spice cmp.spice]] cmp]

test cmp-1 {every device of the comparator's netlist has its place} -body {
    llength [place::units $cmpdevs $cmp::rows]
} -result [llength $cmp::rows]

test cmp-2 {the input pair is common-centroid, and each gap faces like terminals} -body {
    set bad {}
    foreach row [place::units $cmpdevs $cmp::rows] {
        if {[lindex $row 0] ne "pair"} continue
        set pos [dict create]
        set i 0
        set sides {}
        foreach u [lindex $row 2] {
            if {![dict get $u dummy]} {
                dict lappend pos [dict get $u dev] $i
                # the finger's left and right terminal: drain left unless mirrored
                lappend sides [expr {[dict get $u flip] ? {s d} : {d s}}]
            }
            incr i
        }
        set c1 [expr {[tcl::mathop::+ {*}[dict get $pos XM1]] / 4.0}]
        set c2 [expr {[tcl::mathop::+ {*}[dict get $pos XM2]] / 4.0}]
        if {$c1 != $c2} {lappend bad "centroids $c1 $c2"}
        for {set k 0} {$k < [llength $sides] - 1} {incr k} {
            if {[lindex $sides $k 1] ne [lindex $sides [expr {$k + 1}] 0]} {lappend bad "gap $k"}
        }
    }
    set bad
} -result {}

test cmp-3 {the latch and logic rows are mirror images about their middles, side A to side B} -body {
    set partner [dict create]
    foreach {a b} $cmp::mirror {dict set partner $a $b; dict set partner $b $a}
    set bad {}
    foreach row [place::units $cmpdevs $cmp::rows] {
        lassign $row name kind units
        if {$name in {tail pair}} continue
        set n [llength $units]
        for {set i 0} {$i < $n} {incr i} {
            set u [lindex $units $i]
            set v [lindex $units [expr {$n - 1 - $i}]]
            set fu [expr {[dict exists $u flip] && [dict get $u flip]}]
            set fv [expr {[dict exists $v flip] && [dict get $v flip]}]
            if {[dict get $u dummy] && [dict get $v dummy]} continue
            if {[dict get $u dummy] || [dict get $v dummy] || $fu == $fv ||
                [dict get $partner [dict get $u dev]] ne [dict get $v dev]} {
                lappend bad "$name $i"
            }
        }
    }
    set bad
} -result {}

# The core itself: its netlists and the table agree, and the matched groups are common-centroid.
set files {}
foreach f {core ota cmfb cds} {lappend files [file join $root spice $f.spice]}
set coredevs [netlist::flatten [netlist::read {*}$files] core]

test core-1 {every device of the core's netlists has its place} -body {
    llength [place::units $coredevs]
} -result [llength $place::rows]

test core-2 {the matched pairs have their centroids together} -body {
    set bad {}
    foreach row [place::units $coredevs] {
        set pos [dict create]
        set i 0
        foreach u [lindex $row 2] {
            if {![dict get $u dummy]} {dict lappend pos [dict get $u dev] $i}
            incr i
        }
        foreach {a b} {xota.XM1 xota.XM2 xota.XM3 xota.XM4 xota.XM5 xota.XM6 xota.XM7 xota.XM8} {
            if {[dict exists $pos $a] && [dict exists $pos $b]} {
                set ca [expr {[tcl::mathop::+ {*}[dict get $pos $a]] / double([llength [dict get $pos $a]])}]
                set cb [expr {[tcl::mathop::+ {*}[dict get $pos $b]] / double([llength [dict get $pos $b]])}]
                if {$ca != $cb} {lappend bad "$a $ca $b $cb"}
            }
        }
    }
    set bad
} -result {}

# draw::captabs: where a capacitor's two tabs come down (layout/draw.tcl; plain Tcl, sourced
# here without Magic).
source [file join $here draw.tcl]
proc tabs {args} {lmap v [draw::captabs {*}$args] {format %.3f $v}}

test captabs-1 {a wide top plate: the tabs down the plates' left and right quarters} -body {
    tabs 0 10 0.8 9.2
} -result {2.900 7.100}

test captabs-2 {a top plate too narrow for a TopMetal1 tab there: the tab ends at its right edge, the Metal5 tab at the bottom plate's left edge} -body {
    # a 2.53 um cap_cmim: Metal5 3.73 um wide, TopMetal1 2.13 um
    tabs 0 3.73 0.8 2.93
} -result {0.300 2.110}

test captabs-3 {a top plate narrower than a TopMetal1 tab is refused} -body {
    draw::captabs 0 3 0.8 2.2
} -returnCodes error -match glob -result {*takes no TopMetal1 tab*}

cleanupTests
if {$::tcltest::numTests(Failed)} {exit 1}
