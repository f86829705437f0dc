# core.tcl -- draws the Rocap core (spice/core.spice: ota + cmfb + cds) in Magic and writes
# build/layout/core.gds. Run from mk/layout.mk (make layout):
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/core.tcl
#
# Environment: LAYOUT_OUT, the output folder (default build/layout under the project's root);
# LAYOUT_NETLABELS, when set, labels the inner nets too (for reading an extraction by hand only).
# Exits non-zero, with the reason on stderr, when the netlists and the placement table disagree
# or when any step fails.
#
# The drawing procedures are layout/draw.tcl's (every size read from the netlists at run time,
# one generator cell a finger, channels of Metal3 tracks, Metal4 trunks); layout/place.tcl holds
# the core's placement table and guards. The CDS's node A runs, in every channel and in the
# trunks, between two wires of its own OTA output (place::guards): a first layout without them
# coupled node AN to AP by 50 fF and to OUTP by 26 fF (extracted) and read core.err_pct = -4.7 %
# at typ.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here netlist.tcl]
source [file join $here place.tcl]
source [file join $here draw.tcl]

if {[catch {draw::cell $root core $place::rows $place::guards} err]} {
    puts stderr "core.tcl: $err"
    exit 1
}
exit 0
