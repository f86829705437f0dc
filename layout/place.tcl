# place.tcl -- the core's placement table, and the procedures that turn a block's table into rows
# of units (each drawn block's script gives its own table to draw::cell, layout/draw.tcl).
# Plain Tcl (no Magic): layout/place.test checks them with tcltest.
#
# The table names devices by instance (xota.XM1 is XM1 inside the core's xota). Sizes are never
# written here: W, L and the finger count come from the netlists at run time, so a device whose
# size changes moves nothing here, and a device added to or taken from a netlist stops the build
# until it has its place (place::check).
#
# Rows run from the bottom of the core up. A row holds devices of one kind: nmos (substrate tap
# to VSS), pmos (its own n-well, tapped to VDD) or cap (cap_cmim, no tap). Its groups run left to
# right; each group is a list:
#   line  DEV ...   each device's fingers side by side, in the order given
#   abba  A B       two devices of equal W, L and fingers, interdigitated A B B A A B B A ...:
#                   both have their centroid in the middle of the group (for an odd finger
#                   count the last pair is A B, and the layout says so)
#   dummy DEV       one dummy finger of DEV's size, every terminal on the row's rail (VSS or
#                   VDD), so that the neighbouring fingers see the same surroundings; LVS drops it.
#                   In a cap row, one capacitor of DEV's size with both plates on VSS
#   flip  DEV ...   as line, each finger drawn mirrored (drain on the right): the right half of
#                   a row that mirrors its left half
#   abbaflip A B    as abba, every other finger mirrored, the first one too: neighbouring
#                   fingers face each other drain to drain and source to source, so that where A
#                   and B share their source each drain faces the other device's drain at every
#                   gap and the sources face the group's ends
#   mirror A B      two devices of equal W, L and fingers, the right half of the group the
#                   mirror image of the left half with A and B exchanged: A B A B .. | .. A' B' A'
#                   B' (' mirrored). The two sides' fingers and terminals are mirror images about
#                   the group's middle, the centroids one finger apart (for one finger each: A B')
#
# To add a device: put its name in a line group of a row of its kind (a bias device into
# nbias or pbias).

namespace eval place {
    variable rows {
        {sink1 nmos
            {dummy xota.XM9A} {line xota.XM9A xota.XM10A} {dummy xota.XM10A}}
        {sink2 nmos
            {dummy xota.XM10B} {line xota.XM10B xota.XM9B} {dummy xota.XM9B}}
        {ncas nmos
            {dummy xota.XM7} {abba xota.XM7 xota.XM8} {dummy xota.XM8}}
        {pair nmos
            {dummy xota.XM1} {abba xota.XM1 xota.XM2} {dummy xota.XM2}}
        {nbias nmos
            {dummy xota.XM0} {line xota.XM0} {dummy xota.XM0}
            {line xota.XMB1 xota.XMB2 xota.XMB14 xota.XMB4 xota.XMB10 xota.XMB13 xota.XMB7}}
        {pbias pmos
            {line xota.XMB3 xota.XMB9 xota.XMB5 xota.XMB8 xota.XMB12 xota.XMB6}}
        {psrc pmos
            {dummy xota.XM3} {abba xota.XM3 xota.XM4} {dummy xota.XM4}}
        {pcas pmos
            {dummy xota.XM5} {abba xota.XM5 xota.XM6} {dummy xota.XM6}}
        {swn nmos
            {line xcmfb.XS1N xcmfb.XS3N xcmfb.XS5N xcmfb.XS7N xcds.XRPN xcds.XHPN
                  xcds.XHNN xcds.XRNN xcmfb.XS8N xcmfb.XS6N xcmfb.XS4N xcmfb.XS2N}}
        {swp pmos
            {line xcmfb.XS1P xcmfb.XS3P xcmfb.XS5P xcmfb.XS7P xcds.XRPP xcds.XHPP
                  xcds.XHNP xcds.XRNP xcmfb.XS8P xcmfb.XS6P xcmfb.XS4P xcmfb.XS2P}}
        {cmfbcap cap
            {line xcds.XCHP xcmfb.XCR1 xcmfb.XCS1 xcmfb.XCS2 xcmfb.XCR2 xcds.XCHN}}
        {caz1 cap
            {line xcds.XCAZP1 xcds.XCAZN1 xcds.XCAZN2 xcds.XCAZP2}}
        {caz2 cap
            {line xcds.XCAZN3 xcds.XCAZP3 xcds.XCAZP4 xcds.XCAZN4}}
    }
    # Why each row is what it is:
    # sink1/sink2: M9A/M9B (S1) and M10A/M10B (S2), one unit each, stacked as a cross-quad
    #   (M9A under M10B, M10A under M9B): each side's two units sit on a diagonal, with one
    #   common centroid, so a gradient in either direction moves both sides alike.
    # ncas, pair, psrc, pcas: the matched pairs M7/M8, M1/M2, M3/M4, M5/M6 interdigitated A B B A
    #   with a dummy finger at each end.
    # nbias/pbias: the tail and the bias devices, which match nothing across the two sides; the
    #   mirror devices of one current side by side (MB1 MB2 MB14, MB10 MB13; MB3 MB9, MB5 MB8).
    # swn/swp: the CMFB and CDS switches, side 1 (P) on the left and side 2 (N) on the right,
    #   mirrored about the middle, so that both sides' switches see the same wiring.
    # cmfbcap: CH, CR and CS of side 1 and side 2 mirrored about the middle.
    # caz1/caz2: the CDS auto-zero capacitors, 4 units a side in a 2 x 4 common-centroid array
    #   (P N N P over N P P N): both sides have their centroid in the middle of the array.
    variable rails {nmos VSS pmos VDD}
    # Guarded nets, NET GUARD: in every channel, and in the trunks, NET runs between two wires of
    # GUARD. Node A of the CDS follows its OTA output through CAZ, so wiring capacitance from A to
    # its own output lands across CAZ, where it does no harm, while capacitance to anything else
    # divides the signal by CAZ / (CAZ + C): 40 fF is 1 %.
    # CMC, the CMFB's control of the OTA's top sources, runs between two VDD wires: their gates'
    # other side is VDD, so capacitance to VDD only adds to the 2 pF of gate there, while
    # capacitance to a node that follows the outputs closes a second common-mode loop inside
    # the cell that no bench port cuts. Without the guard, sorted beside HN in the trunks and in
    # the cap row's channel, CMC coupled to HN by 30 fF (extracted) and the summing nodes'
    # common-mode loop gain read 5-6 at 1 kHz against 108-145 on the schematic (tb/loop.sp).
    variable guards {xcds_AP OUTP xcds_AN OUTN CMC VDD}
}

# The rows as units: a list of {name kind units}, each unit a dict with
#   dev   the device key (or "" for a dummy), model, w (per finger), l, nets {d g s b} or
#         {top bottom}, dummy 0/1
# devices: the flattened netlist (netlist::flatten). Errors, all at once, when a table entry is
# not in the netlist, a netlist device is not in the table, or a group does not fit its style.
proc place::units {devices {table ""}} {
    variable rows
    variable rails
    if {$table eq ""} {set table $rows}
    set problems {}
    set placed [dict create]
    set out {}
    foreach row $table {
        set name [lindex $row 0]
        set kind [lindex $row 1]
        if {$kind ni {nmos pmos cap}} {
            lappend problems "row $name: kind $kind is none of nmos, pmos, cap"
            continue
        }
        set want [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos cap cap_cmim} $kind]
        set units {}
        foreach group [lrange $row 2 end] {
            set style [lindex $group 0]
            set devs [lrange $group 1 end]
            set missing 0
            foreach d $devs {
                if {![dict exists $devices $d]} {
                    lappend problems "row $name: $d is in the placement table but not in the netlist"
                    set missing 1
                } elseif {[dict get $devices $d model] ne $want} {
                    lappend problems "row $name ($kind): $d is a [dict get $devices $d model]"
                    set missing 1
                }
                if {$style ne "dummy"} {
                    if {[dict exists $placed $d]} {
                        lappend problems "row $name: $d is placed twice (also in row [dict get $placed $d])"
                    }
                    dict set placed $d $name
                }
            }
            if {$missing} continue
            switch -- $style {
                line {
                    foreach d $devs {
                        for {set i 0} {$i < [dict get $devices $d ng]} {incr i} {
                            lappend units [unit $devices $d]
                        }
                    }
                }
                flip {
                    foreach d $devs {
                        for {set i 0} {$i < [dict get $devices $d ng]} {incr i} {
                            lappend units [dict replace [unit $devices $d] flip 1]
                        }
                    }
                }
                abbaflip - mirror {
                    if {[llength $devs] != 2} {
                        lappend problems "row $name: $style takes two devices, not [llength $devs]"
                        continue
                    }
                    lassign $devs a b
                    set same 1
                    foreach p {w l ng} {
                        if {[dict get $devices $a $p] != [dict get $devices $b $p]} {
                            lappend problems "row $name: $style $a $b differ in $p\
                                ([dict get $devices $a $p], [dict get $devices $b $p])"
                            set same 0
                        }
                    }
                    if {!$same} continue
                    set n [dict get $devices $a ng]
                    foreach {d f} [order2 $style $a $b $n] {
                        lappend units [dict replace [unit $devices $d] flip $f]
                    }
                }
                abba {
                    if {[llength $devs] != 2} {
                        lappend problems "row $name: abba takes two devices, not [llength $devs]"
                        continue
                    }
                    lassign $devs a b
                    foreach p {w l ng} {
                        if {[dict get $devices $a $p] != [dict get $devices $b $p]} {
                            lappend problems "row $name: abba $a $b differ in $p\
                                ([dict get $devices $a $p], [dict get $devices $b $p])"
                        }
                    }
                    set n [dict get $devices $a ng]
                    for {set i 0} {$i < $n} {incr i} {
                        set pair [expr {$i % 2 == 0 ? [list $a $b] : [list $b $a]}]
                        foreach d $pair {lappend units [unit $devices $d]}
                    }
                    if {$n % 2} {
                        puts "place: row $name: $a and $b have an odd finger count ($n);\
                            their last pair is A B, not common-centroid"
                    }
                }
                dummy {
                    if {[llength $devs] != 1} {
                        lappend problems "row $name: dummy takes one device"
                        continue
                    }
                    set u [unit $devices [lindex $devs 0]]
                    dict set u dev ""
                    dict set u dummy 1
                    if {$kind eq "cap"} {
                        # A capacitor dummy has both plates on VSS.
                        dict set u nets {VSS VSS}
                    } else {
                        set rail [dict get $rails $kind]
                        dict set u nets [list $rail $rail $rail $rail]
                    }
                    lappend units $u
                }
                default {
                    lappend problems "row $name: group style $style is none of line, abba, dummy,\
                        flip, abbaflip, mirror"
                }
            }
        }
        lappend out [list $name $kind $units]
    }
    foreach d [lsort [dict keys $devices]] {
        if {![dict exists $placed $d]} {
            lappend problems "$d ([dict get $devices $d model]) is in the netlist but not in the\
                placement table"
        }
    }
    if {[llength $problems]} {
        error "placement table and netlist disagree:\n  [join $problems "\n  "]"
    }
    return $out
}

# The fingers of an abbaflip or mirror group of two devices A B of N fingers each, left to
# right: a flat list DEV FLIP ... (FLIP 1: the finger drawn mirrored, drain on the right).
proc place::order2 {style a b n} {
    set out {}
    if {$style eq "abbaflip"} {
        for {set i 0} {$i < $n} {incr i} {
            set pair [expr {$i % 2 == 0 ? [list $a $b] : [list $b $a]}]
            foreach d $pair {lappend out $d [expr {[llength $out] / 2 % 2 == 0}]}
        }
        return $out
    }
    # mirror: the left half A B A B .. (n fingers), then its mirror image with A and B exchanged
    set left {}
    for {set i 0} {$i < $n} {incr i} {lappend left [expr {$i % 2 == 0 ? $a : $b}]}
    foreach d $left {lappend out $d 0}
    foreach d [lreverse $left] {lappend out [expr {$d eq $a ? $b : $a}] 1}
    return $out
}

proc place::unit {devices d} {
    set dev [dict get $devices $d]
    return [dict create dev $d model [dict get $dev model] w [dict get $dev w] \
        l [dict get $dev l] nets [dict get $dev nets] dummy 0]
}

# Matched nets' tracks in one channel. SPANS is a dict NET -> {x0 x1}: a track from x0 (its trunk,
# or its first stub) to x1 (its last stub). PAIRS is a flat list of net pairs A B that must see the
# same wiring (draw::cell's PAIRS). Each pair with both tracks in SPANS gets one span for both,
# from the leftmost x0 to the rightmost x1 of the two: the two tracks then run side by side over
# the same length, past the same trunks and stubs, even where their trunks, or their last stubs,
# stand at different x. Nets in no pair, and pairs of which one net is missing, are left as they
# are. Also used for a pair's trunks (y0 y1 in place of x0 x1).
proc place::balance {spans pairs} {
    foreach {a b} $pairs {
        if {![dict exists $spans $a] || ![dict exists $spans $b]} continue
        lassign [dict get $spans $a] a0 a1
        lassign [dict get $spans $b] b0 b1
        set both [list [expr {min($a0, $b0)}] [expr {max($a1, $b1)}]]
        dict set spans $a $both
        dict set spans $b $both
    }
    return $spans
}
