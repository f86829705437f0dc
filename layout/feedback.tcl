# feedback.tcl -- draws the charge amplifier's feedback block (spice/feedback.spice: both Cf
# arrays, their selection switches and decode, the reset transmission gates and the 10 pF dummy
# on INP) in Magic and writes build/layout/feedback.gds. Run from mk/layout.mk (make layout):
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/feedback.tcl
#
# Environment as layout/core.tcl's (LAYOUT_OUT, LAYOUT_NETLABELS). The drawing procedures are
# layout/draw.tcl's; this file gives draw::cell the block's placement table and guarded nets.
# Sourced by tclsh (layout/feedback.test), it only sets the table and returns.
#
# Rows from the bottom up (place.tcl's format):
#   decn, decp  the decode (static pins): its NMOS and its PMOS
#   sinp ... rpn
#               the switches, a row for each side (P, N) of each function and kind: the
#               selection switches to the summing node (si), to the output (so), the reset gates
#               (r), NMOS (n) and PMOS (p). Each row's channel then holds only its few nets, in
#               the same order on both sides, so that both sides' stubs are alike and short (a
#               drain stub and its source stub run side by side, 0.25 um apart, to their tracks).
#               Two rows for both sides' switches, as a first drawing had them, read Cf at 1 pF
#               1.71 % (N) and 1.95 % (P) above its unit; these rows, with the same devices,
#               1.62 % and 1.60 % (extracted, tb/feedback.sp at typ, 2026-12-25)
#   ring0, cf0, cf1, ring1
#               the eight 1 pF Cf units of both sides in one 2 x 4 common-centroid array, with a
#               ring of dummy units (both plates on VSS) around it:
#                   ring1:  D  D    D    D    D    D
#                   cf1:    D  C1P  BP   BN   C2N  D
#                   cf0:    D  C1N  AN   AP   C2P  D
#                   ring0:  D  D    D    D    D    D
#               Mirrored about the middle column with N and P exchanged. Side N (C1N AN BN C2N)
#               and side P (C1P AP BP C2P) have their centroids in the array's middle; so have
#               each side's units of code 01 (A + B) and of code 1x (A + B + C1 + C2). Code 00 and
#               CALF (A alone) cannot be common-centroid with one unit a side: AN and AP sit side
#               by side in the middle of one row, one column pitch apart, with mirrored
#               surroundings (layout/feedback.test checks the centroids).
#   cd          the two 5 pF dummies on INP, above the array: the trunks of the Cf path end at
#               the array, and only INP's (between VSS trunks) goes on to them
#
# Guarded nets (draw::cell's GUARDS): wiring capacitance from OUTP to INN and from OUTN to INP
# adds straight to Cf (5 fF is 0.5 % of 1 pF), and so does capacitance between a selected unit's
# bottom plate (BBN, BCN, BBP, BCP, then on the output) and its summing node, or between an
# unselected unit's bottom plate (then on the summing node) and the output. So every net of the
# Cf path -- the summing nodes, the outputs and the four switched bottom plates -- runs, in every
# channel and in the trunks, between two VSS wires: none of them lies beside another.

namespace eval feedback {
    variable rows {
        {decn nmos
            {line XD1N1 XD1N2 XD2N1 XD2N2 XD3N XD4N1 XD4N2 XD5N XD6N}}
        {decp pmos
            {line XD1P1 XD1P2 XD2P1 XD2P2 XD3P XD4P1 XD4P2 XD5P XD6P}}
        {sinp nmos {line XSCIPN XSBIPN}}
        {sinn nmos {line XSCIN XSBIN}}
        {sipp pmos {line XSCIPP XSBIPP}}
        {sipn pmos {line XSCIP XSBIP}}
        {sonp nmos {line XSCOPN XSBOPN}}
        {sonn nmos {line XSCON XSBON}}
        {sopp pmos {line XSCOPP XSBOPP}}
        {sopn pmos {line XSCOP XSBOP}}
        {rnp nmos {line XRPN}}
        {rnn nmos {line XRN}}
        {rpp pmos {line XRPP}}
        {rpn pmos {line XRP}}
        {ring0 cap
            {dummy XCBN} {dummy XCBN} {dummy XCBN} {dummy XCBN} {dummy XCBN} {dummy XCBN}}
        {cf0 cap
            {dummy XCBN} {line XCC1N XCAN XCAP XCC2P} {dummy XCBN}}
        {cf1 cap
            {dummy XCBN} {line XCC1P XCBP XCBN XCC2N} {dummy XCBN}}
        {ring1 cap
            {dummy XCBN} {dummy XCBN} {dummy XCBN} {dummy XCBN} {dummy XCBN} {dummy XCBN}}
        {cd cap
            {line XCD1 XCD2}}
    }
    variable guards {INN VSS INP VSS OUTP VSS OUTN VSS BBN VSS BCN VSS BBP VSS BCP VSS}
    # Every MOS finger with Via1 and Metal2 only at the lower end of its drain and source
    # strips: a switch's drain-source capacitance in the Cf path adds to Cf as the wiring's does,
    # and the 20 um reset gates alone had 11 fF of it a side with Metal2 along every finger.
    variable fetparams {viasrc +1 viadrn +1}
}

if {![llength [info commands box]]} return

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here netlist.tcl]
source [file join $here place.tcl]
source [file join $here draw.tcl]

if {[catch {draw::cell $root feedback $feedback::rows $feedback::guards {} {} \
        $feedback::fetparams} err]} {
    puts stderr "feedback.tcl: $err"
    exit 1
}
exit 0
