#!/usr/bin/env tclsh
# ngrun.tcl ?-dir DIR? CORNER DECK [name=value ...]
#
# Runs a hand-written block deck at one of the project's corners, for design work outside
# `signoff`. The deck holds no model lines of its own: this script writes the kit's corner
# sections, .temp and the corner's .params (vdd, fclk and any name=value given) above it,
# includes the kit's standard cells, reads in the project's included files with $ROOT replaced by the
# project's root, and runs ngspice in batch mode on one thread in DIR (by default
# build/ngrun/DECK-CORNER/). The corners are those of signoff/rocap.limits.toml (typ, slow,
# fast) and the crossings of its extremes, which the limits file does not run:
#   slowcold_pbcs  ss, -40 C, 1.08 V, res and cap bcs (slow devices, fast passives)
#   fasthot        ff, 85 C, 1.08 V, res and cap bcs (fast devices at the low supply)
#   fasthot_pwcs   ff, 85 C, 1.08 V, res and cap wcs (fast devices, slow passives)
# It prints ngspice's output and exits non-zero when ngspice reports an error.

set root [file normalize [file join [file dirname [info script]] ..]]
set dir {}
if {[lindex $argv 0] eq "-dir"} {
    set dir [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
array set corners {
    typ           {tt 1.2  27  typ typ}
    slow          {ss 1.08 -40 wcs wcs}
    fast          {ff 1.32 85  bcs bcs}
    slowcold_pbcs {ss 1.08 -40 bcs bcs}
    fasthot       {ff 1.08 85  bcs bcs}
    fasthot_pwcs  {ff 1.08 85  wcs wcs}
}
if {[llength $argv] < 2} {
    puts stderr "usage: ngrun.tcl ?-dir DIR? [join [lsort [array names corners]] |] DECK \[name=value ...\]"
    exit 2
}
lassign $argv corner deck
if {![info exists corners($corner)]} {
    puts stderr "ngrun: no corner $corner ([join [lsort [array names corners]] {, }])"
    exit 2
}
lassign $corners($corner) process vdd temp res cap
set pdk $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
set params [dict create vdd $vdd fclk 100e3]
foreach pair [lrange $argv 2 end] {
    lassign [split $pair =] name value
    dict set params $name $value
}
# The deck runs in another folder. Its project files are read in here, recursively, with
# $ROOT replaced and relative .include paths taken from the including file's folder; the
# kit's files are left to ngspice.
proc inline {path root {depth 0}} {
    if {$depth > 20} {error "ngrun: .include nested too deep at $path"}
    set fd [open $path]
    set text [string map [list {$ROOT} $root] [read $fd]]
    close $fd
    set dir [file dirname [file normalize $path]]
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+['"]?([^'"\s]+)['"]?\s*$} $line -> name]} {
            set file [file normalize [file join $dir $name]]
            if {[string first $root/ $file] == 0} {
                lappend out "* ngrun: $name" [inline $file $root [expr {$depth + 1}]]
                continue
            }
        }
        lappend out $line
    }
    return [join $out \n]
}
set body [inline $deck $root]
if {$dir eq ""} {
    set dir [file join $root build ngrun [file rootname [file tail $deck]]-$corner]
}
file mkdir $dir
set out [open $dir/run.sp w]
puts $out "* [file tail $deck] at $corner ($process, $vdd V, $temp C, res $res, cap $cap)"
puts $out ".lib $pdk/models/cornerMOSlv.lib mos_$process"
puts $out ".lib $pdk/models/cornerRES.lib res_$res"
puts $out ".lib $pdk/models/cornerCAP.lib cap_$cap"
puts $out ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
puts $out ".temp $temp"
# The deck's own title line is kept as a comment. The corner's parameters follow the deck, as
# signoff places them: the last .param of a name wins, so a deck may hold defaults.
regsub -nocase -line {^\.end\s*$} $body {} body
puts $out "*$body"
dict for {name value} $params {puts $out ".param $name=$value"}
puts $out ".end"
close $out
set init [open $dir/.spiceinit w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
foreach osdi [lsort [glob $pdk/osdi/*.osdi]] {puts $init "osdi $osdi"}
close $init
set ::env(SPICE_USERINIT_DIR) $dir
cd $dir
set status [catch {exec ngspice -b run.sp 2>@1} log]
puts $log
if {$status || [regexp -line {^\s*(Error|ERROR|Fatal)\y|Timestep too small|simulation\(s\) aborted} $log]} {
    puts stderr "ngrun: ngspice failed on $deck at $corner; see $dir"
    exit 1
}
