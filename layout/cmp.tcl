# cmp.tcl -- draws the comparator (spice/cmp.spice: StrongARM, two inverters a side, NAND SR
# latch) in Magic and writes build/layout/cmp.gds. Run from mk/layout.mk (make layout):
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/cmp.tcl
#
# Environment as layout/core.tcl's (LAYOUT_OUT, LAYOUT_NETLABELS). The drawing procedures are
# layout/draw.tcl's; this file gives them the comparator's placement table, guards and matched
# pairs. Sourced by tclsh (layout/place.test), it defines the tables and returns before drawing.
#
# Rows from the bottom up (each row's groups left to right, place.tcl's format):
#   tail    MT, the clocked tail (two fingers).
#   pair    M1/M2 interdigitated A B B A A B B A (four fingers each, common centroid), a dummy
#           finger at each end; every other finger mirrored (abbaflip), so that at every gap a
#           drain of P1 faces a drain of P2 and the shared sources TL face each other and the
#           dummies.
#   latchn  M3/M4 A B A' B' (mirror: the two sides' fingers and terminals mirror images about
#           the row's middle), a dummy at each end.
#   latchp  the precharge MR3 MR1, a dummy, M5 M6', a dummy, MR2' MR4': the OA/P1 side on the
#           left, the OB/P2 side mirrored on the right.
#   logicn, logicp  the SR latch's NAND and the two inverters of side A (OA -> IA -> SAB -> the
#           NAND of OUT) on the left, side B (OB -> IB -> SBB -> the NAND of QB) mirrored on the
#           right; the first inverters, which OA and OB drive, in the middle.
#
# Offset from the wiring (the comparator's input-referred offset on the schematic, signoff sim
# of tb/cmpoff.sp at typ with one capacitor added, nominal devices): 1 fF more on OA moves it by
# +5.3 mV, 1 fF on P1 by +4.5 mV, 1 fF on INP by -0.7 mV. So OA/OB, P1/P2 and INP/INN each run,
# in every channel and in the trunks, between two VSS wires (guards: no neighbour that differs
# from side to side), and each pair's tracks, stubs and trunks have equal lengths and cross the
# same wires (pairs). The first layout, with plain abba rows and no pairs, read +4.5 mV of
# offset at typ on the extracted layout with nominal devices; this one reads +0.02 mV, as the
# schematic does (doc/failures.md).
# The SR latch's and buffers' nets have short trunks beside the logic rows (sides): with them in
# the left edge's order the extracted decision time at slow read 6.6 ns, against 4.1 ns now.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here netlist.tcl]
source [file join $here place.tcl]

namespace eval cmp {
    variable rows {
        {tail nmos
            {line XMT}}
        {pair nmos
            {dummy XM1} {abbaflip XM1 XM2} {dummy XM2}}
        {latchn nmos
            {dummy XM3} {mirror XM3 XM4} {dummy XM4}}
        {latchp pmos
            {line XMR3 XMR1} {dummy XM5} {mirror XM5 XM6} {dummy XM6} {flip XMR2 XMR4}}
        {logicn nmos
            {line XMGAN1 XMGAN2 XMIA2N XMIA1N} {flip XMIB1N XMIB2N XMGBN2 XMGBN1}}
        {logicp pmos
            {line XMGAP1 XMGAP2 XMIA2P XMIA1P} {flip XMIB1P XMIB2P XMGBP2 XMGBP1}}
    }
    # NET GUARD: each of the matched nets between two VSS wires.
    variable guards {OA VSS OB VSS P1 VSS P2 VSS INP VSS INN VSS}
    # Nets whose tracks get equal lengths in every channel.
    variable pairs {OA OB P1 P2 INP INN}
    # The SR latch's and buffers' nets, local to the two logic rows: side A's trunks nearest the
    # devices on the left, side B's their mirror images on the right.
    variable sides {near {IA SAB OUT} right {QB SBB IB}}
    # The devices of each side, for layout/place.test: a side's devices and their mirror images.
    variable mirror {XM1 XM2 XM3 XM4 XM5 XM6 XMR1 XMR2 XMR3 XMR4
        XMIA1N XMIB1N XMIA2N XMIB2N XMGAN1 XMGBN1 XMGAN2 XMGBN2
        XMIA1P XMIB1P XMIA2P XMIB2P XMGAP1 XMGBP1 XMGAP2 XMGBP2}
}

# Under tclsh (layout/place.test) only the tables are wanted.
if {![namespace exists ::magic]} return

source [file join $here draw.tcl]
if {[catch {draw::cell $root cmp $cmp::rows $cmp::guards $cmp::pairs $cmp::sides} err]} {
    puts stderr "cmp.tcl: $err"
    exit 1
}
exit 0
