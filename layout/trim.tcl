# trim.tcl -- draws the trim array (spice/trim.spice) in Magic and writes build/layout/trim.gds.
# Run from mk/layout.mk (make layout):
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/trim.tcl
#
# Environment: LAYOUT_OUT, the output folder (default build/layout under the project's root).
# Sourced by tclsh (layout/trim.test), it only defines the placement table: Magic's own namespace
# is what makes it draw. The drawing procedures are layout/draw.tcl's.
#
# Floor plan, from the bottom up: the capacitor array (6 rows of 10), then the drivers' nmos and
# pmos rows, then the logic's nmos and pmos rows.
#
# The array: the 31 units of 10 fF in the 4 x 8 middle of a 6 x 10 field whose outer ring is
# dummy units (both plates on VSS), so that every unit has a unit of the same size and wiring on
# each side. trim::map gives each middle place its bit (d: one more dummy). Every bit's units sit
# symmetrically about the middle of the 4 x 8 array (a place (r, c) and its mirror (3-r, 7-c) hold
# the same bit), so that all bits share one centroid and a linear gradient of the MIM's
# thickness moves every bit by the same fraction. Bit 0's single unit and the dummy take the two
# middle places that mirror each other, bit 4's 16 units the checkerboard.
#
# Every unit is wired alike: its bottom plate (Dk) by a Metal5 tab down its left quarter to the
# row's Dk track, its top plate (MASS) by a TopMetal1 tab down its right quarter to the row's
# MASS track, which lies nearest the units in every row's channel, between two VSS wires (the
# guard MASS VSS below), and the MASS trunk between two VSS trunks. So every unit's Dk tab
# crosses one MASS track and its VSS wires, and no Dk track runs beside MASS: what couples Dk to
# MASS outside the units is the same for every unit, and adds to every bit in proportion.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here netlist.tcl]
source [file join $here place.tcl]

namespace eval trim {
    # The bit of each place of the array's middle, rows from the bottom, columns from the left
    # (place (r, c) and (3-r, 7-c) hold the same bit; d is a dummy).
    variable map {
        {4 3 4 2 4 3 4 3}
        {3 4 1 4 0 4 2 4}
        {4 2 4 d 4 1 4 3}
        {3 4 3 4 2 4 3 4}
    }
    # The MOS rows, from the bottom up (after the array). No device here matches another.
    # drvn/drvp: each bit's two switches to VEXH and to VEXL, bit 0 on the left.
    # logn/logp: the sign multiplexer (T5's inverter, the transmission gates onto sm, the two
    #   inverters to s), then each bit's NAND and inverter.
    variable mos {
        {drvn nmos {line XH0N XL0N XH1N XL1N XH2N XL2N XH3N XL3N XH4N XL4N}}
        {drvp pmos {line XH0P XL0P XH1P XL1P XH2P XL2P XH3P XL3P XH4P XL4P}}
        {logn nmos {line XIT5N XM1N XM2N XIS1N XIS2N
            XN0N1 XN0N2 XI0N XN1N1 XN1N2 XI1N XN2N1 XN2N2 XI2N XN3N1 XN3N2 XI3N
            XN4N1 XN4N2 XI4N}}
        {logp pmos {line XIT5P XM1P XM2P XIS1P XIS2P
            XN0P1 XN0P2 XI0P XN1P1 XN1P2 XI1P XN2P1 XN2P2 XI2P XN3P1 XN3P2 XI3P
            XN4P1 XN4P2 XI4P}}
    }
    # MASS runs, in every channel and in the trunks, between two VSS wires.
    variable guards {MASS VSS}
}

# The placement table: the array's rows (a dummy row, the four rows of trim::map each between
# two dummies, a dummy row), then trim::mos. Bit k's units are taken in the order XCk_0, XCk_1,
# ... as the map meets them, row by row from the bottom, left to right.
proc trim::rows {} {
    variable map
    variable mos
    set cols [llength [lindex $map 0]]
    set dummy {dummy XC0_0}
    set ring [list ring0 cap]
    for {set c 0} {$c < $cols + 2} {incr c} {lappend ring $dummy}
    set out [list $ring]
    set next [dict create]
    set r 0
    foreach line $map {
        set row [list cap$r cap $dummy]
        foreach b $line {
            if {$b eq "d"} {
                lappend row $dummy
            } else {
                dict incr next $b
                lappend row [list line XC${b}_[expr {[dict get $next $b] - 1}]]
            }
        }
        lappend row $dummy
        lappend out $row
        incr r
    }
    lset ring 0 ring1
    lappend out $ring
    return [concat $out $mos]
}

if {[namespace exists ::magic]} {
    source [file join $here draw.tcl]
    if {[catch {draw::cell $root trim [trim::rows] $trim::guards} err]} {
        puts stderr "trim.tcl: $err"
        exit 1
    }
    exit 0
}
