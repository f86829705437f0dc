# place.test -- tcltest cases of the core layout's netlist reader and placement table
# (layout/netlist.tcl, layout/place.tcl) and of draw.tcl's unit names. Run by `make layout`
# before Magic draws anything:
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
