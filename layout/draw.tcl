# draw.tcl -- the drawing procedures of Rocap's layouts, sourced by each block's script
# (layout/core.tcl, ...), which gives draw::cell its cell, its placement table and its guarded
# nets. Magic Tcl; the placement procedures are layout/place.tcl's.
#
# Every W, L and finger count (and cap_cmim w, l) is read from the netlists here, at run time;
# the block's placement table says only where each device goes. Each finger is drawn by the kit's generator
# (sg13g2::sg13_lv_nmos_draw, sg13_lv_pmos_draw, cap_cmim_draw) as a one-finger cell, so that
# matched devices can be interleaved finger by finger; LVS merges the parallel fingers again.
#
# Floor plan, from the bottom up: the placement table's rows, each with its wiring channels.
#   MOS row:  source/drain channel | substrate or well tap | fingers | gate channel
#             (the tap also runs up the row's left end where the fingers reach farther above
#             it than 20 um)
#   cap row:  channel | capacitors
# Wiring is by layer: device terminals on Metal1 (the generator's contacts) and Metal2 (its vias
# and our vertical stubs); Metal3 horizontal tracks in the channels, one per net; Metal4 vertical
# trunks on the left edge, one for each port (they carry the port labels) and for each net that
# leaves its channel. Capacitor plates come down into their channel on their own layers: the
# bottom plate (Metal5) through a Metal5 tab, the top plate (TopMetal1) through a TopMetal1 tab
# and TopVia1. A stub never turns, so two nets meet only where a via joins a stub to its own
# track or a track to its own trunk. A guarded net runs, in every channel and in the trunks,
# between two wires of its guard (draw::cell's GUARDS). A finger may be drawn mirrored, drain on
# the right (place.tcl's flip, abbaflip and mirror groups); matched nets (draw::cell's PAIRS) get
# equal wiring, and nets local to a few rows may have their trunks nearer the devices or on the
# right (draw::cell's SIDES).
#
# Magic exits 0 on a Tcl error of its own: each block's script catches every error of
# draw::cell and exits 1.

namespace eval draw {
    variable guards {}   ;# NET GUARD pairs of the cell being drawn (draw::cell)
    variable fetparams {} ;# generator parameters for every MOS finger of the cell (draw::cell)
    # --- geometry (um); the kit's rule in parentheses ---
    variable grid      0.005
    variable gap       0.5    ;# between fingers' cells (Activ 0.21, Metal2 stubs 0.21 apart)
    variable pitch     0.6    ;# channel track pitch: 0.3 um Metal3 tracks, 0.3 apart (M3 0.21)
    variable trw       0.3    ;# track, trunk and via pad width (vias 0.19 + 0.05 each side);
                              ;# 0.4 um Metal4 pads in the capacitors' via stacks (M4 area 0.144)
    variable stubw     0.2    ;# Metal2 stub (M2 0.20), as the generator's contact strips
    variable tpitch    0.8    ;# trunk pitch (Metal4 0.3 + 0.5)
    variable margin    0.6    ;# between a channel and what it serves
    variable capgap    2.0    ;# between capacitors' Metal5 plates (wide Metal5 0.6)
    variable capmargin 1.2    ;# below a cap channel's first track: room for TopMetal1 pads
    variable tab5      0.6    ;# Metal5 tab of a bottom plate
    variable tabt      1.64   ;# TopMetal1 tab of a top plate (TM1 width 1.64)
    variable tapw      0.36   ;# tap diffusion height (Cont 0.16 + 2 x 0.07 + margin)
    variable tapgap    0.6    ;# tap diffusion to fingers' cells
    variable wellx     0.5    ;# n-well beyond the pmos row's tap and fingers
    variable tapreach  20.0   ;# farthest any part of a finger's diffusion may lie from its
                              ;# well or substrate tap (LU.a, LU.b: 20 um)
}

proc draw::s {v} {
    variable grid
    return [expr {round($v / $grid) * $grid}]
}

proc draw::rect {layer x0 y0 x1 y1} {
    box values [s $x0]um [s $y0]um [s $x1]um [s $y1]um
    paint $layer
}

# A via of Magic type TYPE (0.2 um, the cut with its least enclosure) centred at x y, with
# square pads of PAD um on the layers below and above.
proc draw::via {type below above x y {pad 0.3}} {
    set h [expr {$pad / 2.0}]
    rect $below [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $above [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A tap: diffusion of Magic type DTYPE over the box, contacts of CTYPE 0.07 um inside it (their
# least enclosure), and Metal1 over the contacts, 0.02 um inside the box's ends.
proc draw::tap {dtype ctype x0 y0 x1 y1} {
    rect $dtype $x0 $y0 $x1 $y1
    rect $ctype [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect m1 [expr {$x0 + 0.02}] [expr {$y0 + 0.07}] [expr {$x1 - 0.02}] [expr {$y1 - 0.07}]
}

# Bounding box of the paint of LAYERS inside the region (in the cell being edited), or "".
proc draw::found {layers x0 y0 x1 y1} {
    box values [s $x0]um [s $y0]um [s $x1]um [s $y1]um
    select clear
    select area $layers
    set b [select bbox]
    select clear
    # An empty selection answers a one-grid box at the origin.
    if {$b eq "" || [lindex $b 2] - [lindex $b 0] < 0.1} {return ""}
    return $b
}

# The order of a channel's tracks, or of the trunks, from the first (bottom, left) on: the
# plain nets sorted, then each guarded net (draw::cell's guards) between two wires of its guard.
# Returns {net role guarded} triples: role main (the net's own wire, which its stubs reach) or
# shield (a guard wire that only runs beside GUARDED, tied to the guard's trunks).
proc draw::order {nets} {
    variable guards
    set out {}
    set blocks {}
    set inguard [dict create]
    foreach net [lsort -unique $nets] {
        if {[dict exists $guards $net]} {dict set inguard $net 1}
    }
    set mains [dict create]
    foreach net [lsort -unique $nets] {
        if {[dict exists $guards $net]} continue
        set guarding 0
        dict for {g gd} $guards {
            if {$gd eq $net && [dict exists $inguard $g]} {set guarding 1}
        }
        if {$guarding} {
            dict set mains $net 1
        } else {
            lappend out [list $net main ""]
        }
    }
    dict for {g gd} $inguard {
        set gd [dict get $guards $g]
        if {[dict exists $mains $gd]} {
            lappend out [list $gd main ""]
            dict unset mains $gd
        } else {
            lappend out [list $gd shield $g]
        }
        lappend out [list $g main ""] [list $gd shield $g]
    }
    return $out
}

# The name of a finger's (or a capacitor's) cell: u_MODEL_wW_lL, and for a MOS finger drawn with
# generator parameters of its own (draw::cell's FETPARAMS) each of them appended as _KEYVALUE,
# so that fingers drawn differently never share a name.
proc draw::unitname {model w l {params {}}} {
    set name [string map {. p} "u_${model}_w${w}_l${l}"]
    if {$model ne "cap_cmim"} {
        foreach {k v} $params {append name _$k[string map {. p + p - m} $v]}
    }
    return $name
}

# One finger (or one capacitor) of a model and size, drawn once by the kit's generator into its
# own cell. Returns the cell's name and, relative to its origin: its bounding box and the boxes
# of its terminals (MOS: the Metal2 strips of drain and source, the Metal2 gate pad; cap: the
# Metal5 bottom plate and the TopMetal1 top plate).
proc draw::unitcell {model w l} {
    variable cells
    variable fetparams
    # FETPARAMS reach fingers of 1 um and more: a narrower finger's contact strip holds one via
    # however it is anchored, and at 0.5 um the anchored one came within 0.16 um of the gate pad.
    set fp [expr {$w >= 1.0 ? $fetparams : {}}]
    set name [unitname $model $w $l $fp]
    if {[info exists cells($name)]} {return $cells($name)}
    cellname create $name
    load $name
    box values 0 0 0 0
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            # One finger, gate contact on top only (the gate channel is above the row), the
            # generator's Metal2 strips on drain, source and gate, no guard ring (the row has
            # its own tap).
            set p [dict merge [sg13g2::${model}_defaults] [dict create w $w l $l nf 1 m 1 \
                guard 0 topc 1 botc 0 doports 0 viasrc 100 viadrn 100 viagate 100] $fp]
            sg13g2::${model}_draw $p
        }
        cap_cmim {
            set p [dict merge [sg13g2::cap_cmim_defaults] [dict create w $w l $l nx 1 ny 1 \
                doports 0]]
            sg13g2::cap_cmim_draw $p
        }
    }
    select top cell
    set bb [box values]
    lassign $bb bx0 by0 bx1 by1
    if {$model eq "cap_cmim"} {
        set bot [found m5 $bx0 $by0 $bx1 $by1]
        set top [found m6,mimcc $bx0 $by0 $bx1 $by1]
        if {$bot eq "" || $top eq ""} {error "cap_cmim $w x $l: no Metal5 or TopMetal1 plate drawn"}
        set terms [dict create bottom $bot top $top]
    } else {
        set dc [expr {$model eq "sg13_lv_nmos" ? "ndc" : "pdc"}]
        set c [found $dc $bx0 $by0 $bx1 $by1]
        if {$c eq ""} {error "$model $w/$l: no diffusion contact drawn"}
        set yc [expr {[lindex $c 3] + 0.05}]
        set d [found m2 $bx0 $by0 0 $yc]
        set sr [found m2 0 $by0 $bx1 $yc]
        set g [found m2 $bx0 $yc $bx1 $by1]
        if {$d eq "" || $sr eq "" || $g eq ""} {
            error "$model $w/$l: the generator drew no Metal2 on drain, source or gate"
        }
        # The generator draws a one-finger device with its drain on the left (evens = 1).
        set terms [dict create d $d s $sr g $g]
    }
    set cells($name) [list $name $bb $terms]
    return $cells($name)
}

# The x of a capacitor's two tabs (draw::cell): the bottom plate's Metal5 tab down its left
# quarter, the top plate's TopMetal1 tab down its right quarter, from the plates' x extents
# (Metal5 bx0..bx1, TopMetal1 tx0..tx1; um). On a top plate too narrow for a tab of TopMetal1's
# least width there (a cap_cmim under about 3.7 um; the core's are wider, so their tabs stay where
# they were), the TopMetal1 tab moves left until it ends at the top plate's right edge (else its
# notch against the plate is under TM1.a's 1.64 um), and the Metal5 tab to the bottom plate's
# left edge, as far as the plate allows from the Metal5 pad under the top tab's TopVia1, which
# its path down passes in the channel (at least 0.3 um, M5.b 0.21; on the trim array's unit
# 1.1 um, where 0.3 um had coupled each unit's bottom plate to MASS by 0.15 fF more, extracted:
# signoff extract signoff/trim.toml trim, 2026-12-25).
proc draw::captabs {bx0 bx1 tx0 tx1} {
    variable tab5; variable tabt
    set cx [expr {($bx0 + $bx1) / 2.0}]
    set wq [expr {($tx1 - $tx0) / 4.0}]
    set xb [s [expr {$cx - $wq}]]
    set xt [s [expr {$cx + $wq}]]
    if {$xt + $tabt / 2 > $tx1 + 1e-6} {
        if {$tx1 - $tx0 < $tabt - 1e-6} {
            error "cap_cmim: a top plate [expr {$tx1 - $tx0}] um wide takes no TopMetal1 tab ($tabt um)"
        }
        set xt [s [expr {$tx1 - $tabt / 2}]]
        set xb [s [expr {$bx0 + $tab5 / 2}]]
        if {$xt - 0.41 - ($xb + $tab5 / 2) < 0.3 - 1e-6} {
            error "cap_cmim: a bottom plate [expr {$bx1 - $bx0}] um wide has no room for its Metal5 tab"
        }
    }
    return [list $xb $xt]
}

# Where a stub of NET ends in channel CH, whose track is at YT: at its own track, or, for a net
# of a matched pair (draw::cell's PAIRS) whose partner has a track in CH too, at the farther of
# the two tracks from the devices (FAR: min below the row, max above it), so that both nets'
# stubs have equal lengths and cross the same tracks.
proc draw::stubend {pairs tracky ch net yt far} {
    foreach {a b} $pairs {
        foreach {x y} [list $a $b $b $a] {
            if {$x eq $net && [dict exists $tracky $ch $y]} {
                set yp [dict get $tracky $ch $y]
                return [expr {$far eq "min" ? min($yt, $yp) : max($yt, $yp)}]
            }
        }
    }
    return $yt
}

# Draws CELL (spice/CELL.spice and the block files of the subcircuits it instantiates) from the
# placement table TABLE (rows as place::units takes them) with the guarded nets GUARDS (NET GUARD
# pairs: in every channel and in the trunks, NET runs between two wires of GUARD) and writes
# $LAYOUT_OUT/CELL.gds. PAIRS (optional, default none) is a flat list of net pairs A B that must
# see equal wiring: in every channel that holds both, their tracks run over one span
# (place::balance), their stubs to the farther of their two tracks, their trunks over one
# height, and a guard's shields follow. SIDES (optional, default none) is a dict with the keys
# near and right, each a list of nets, neither guarded nor guarding nor in a pair, whose trunks
# leave the left edge's order: near, left to right, after the guarded nets' trunks (the nearest
# the devices on the left); right, left to right, on the right of the rows that the net's
# channels serve, as far from their last fingers as the near trunks from their first. A net
# local to a few rows then has short tracks, and two such nets, one a side, mirror each other.
# FETPARAMS (optional, default none) are generator parameters given to every MOS finger of 1 um
# or more over the defaults above, e.g. {viasrc +1 viadrn +1}: Via1 and Metal2 only at the lower
# end of each drain and source contact strip, where its stub comes in, and not along the finger,
# which halves the finger's drain-source capacitance (extracted by Magic: 1.43 to 0.76 fF for a
# 5 um nmos finger).
proc draw::cell {root cell table guardlist {pairs {}} {sides {}} {fetlist {}}} {
    variable guards
    variable fetparams
    set guards $guardlist
    set fetparams $fetlist
    variable gap; variable pitch; variable trw; variable stubw; variable tpitch
    variable margin; variable capgap; variable capmargin; variable tab5; variable tabt
    variable tapw; variable tapgap; variable wellx; variable tapreach

    set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "$root/build/layout"}]
    file mkdir $out

    # --- the netlists: CELL's and the block files of the subcircuits it instantiates ---
    set files [list $root/spice/$cell.spice]
    set subckts [netlist::read {*}$files]
    set more 1
    while {$more} {
        set more 0
        dict for {name sub} $subckts {
            foreach el [dict get $sub elements] {
                set model [lindex $el 2]
                if {$model ne "" && ![dict exists $subckts $model] && \
                        [file exists $root/spice/$model.spice]} {
                    lappend files $root/spice/$model.spice
                    set subckts [netlist::read {*}$files]
                    set more 1
                }
            }
        }
    }
    set devices [netlist::flatten $subckts $cell]
    set ports [dict get $subckts $cell ports]
    puts "$cell: [dict size $devices] devices from [join [lmap f $files {file tail $f}] {, }]"
    set rows [place::units $devices $table]

    # Every MOS bulk is the row's rail: the nmos rows sit in the substrate, tapped to VSS, and
    # the pmos rows in their n-well, tapped to VDD.
    dict for {key dev} $devices {
        set b [lindex [dict get $dev nets] 3]
        set rail [dict get {sg13_lv_nmos VSS sg13_lv_pmos VDD cap_cmim -} [dict get $dev model]]
        if {$rail ne "-" && $b ne $rail} {
            error "$key has its bulk on $b; every [dict get $dev model] bulk is drawn on $rail"
        }
    }

    # --- the fingers' cells ---
    units microns
    foreach row $rows {
        foreach u [lindex $row 2] {
            unitcell [dict get $u model] [dict get $u w] [dict get $u l]
        }
    }
    cellname create $cell
    load $cell
    units microns
    select top cell
    box values 0 0 0 0

    # --- channels and the nets in each, from the topology alone ---
    # Channel names: ROW.sd and ROW.g for MOS rows, ROW.c for cap rows.
    set chnets [dict create]
    foreach row $rows {
        lassign $row name kind units
        foreach u $units {
            set n [dict get $u nets]
            if {$kind eq "cap"} {
                foreach net $n {dict lappend chnets $name.c $net}
            } else {
                lassign $n d g s
                dict lappend chnets $name.sd $d $s
                dict lappend chnets $name.g $g
            }
        }
        if {$kind ne "cap"} {
            dict lappend chnets $name.sd [dict get $place::rails $kind]
        }
    }
    set count [dict create]
    dict for {ch nets} $chnets {
        dict set chnets $ch [lsort -unique $nets]
        foreach net [dict get $chnets $ch] {dict incr count $net}
    }
    foreach p $ports {
        if {![dict exists $count $p]} {error "port $p reaches no device"}
    }
    # Trunks: every port (they carry the labels) and every net in more than one channel.
    set trunks $ports
    foreach net [lsort [dict keys $count]] {
        if {$net ni $trunks && [dict get $count $net] > 1} {lappend trunks $net}
    }
    # A guard is a trunk wherever its guarded net is; the guarded nets' trunks come last, nearest
    # the devices, each between two trunks of its guard.
    dict for {g gd} $guards {
        if {$g in $trunks && $gd ni $trunks} {lappend trunks $gd}
    }
    set near [expr {[dict exists $sides near] ? [dict get $sides near] : {}}]
    set right [expr {[dict exists $sides right] ? [dict get $sides right] : {}}]
    foreach net [concat $near $right] {
        if {$net ni $trunks} {error "SIDES: $net is no trunk (no port, and in one channel only)"}
        if {[dict exists $guards $net] || $net in [dict values $guards] || $net in $pairs} {
            error "SIDES: $net is guarded, a guard or in a pair; its trunk stays in the left order"
        }
    }
    set trunkx [dict create]
    set shieldx [dict create]
    set x 1.0
    set lefttrunks [lmap n $trunks {expr {$n in $near || $n in $right ? [continue] : $n}}]
    set ordered [order $lefttrunks]
    foreach net $near {lappend ordered [list $net main ""]}
    foreach t $ordered {
        lassign $t net role guarded
        if {$role eq "main"} {
            dict set trunkx $net [s $x]
        } else {
            # Every shield trunk of the guarded net: two where its guard's own trunk is not
            # beside it (a second net guarded by the same guard).
            dict lappend shieldx $guarded [s $x]
        }
        set x [expr {$x + $tpitch}]
    }
    set xleft [expr {$x - $tpitch}]
    set xdev [expr {$x + 2.0}]

    # --- rows, from the bottom up ---
    # stubs: channel -> list of {net x}; tracky: channel -> net -> y of its main track;
    # shields: channel -> list of {net y guarded}
    set stubs [dict create]
    set tracky [dict create]
    set shields [dict create]
    proc place_track {ch t y} {
        upvar tracky tracky shields shields
        lassign $t net role guarded
        if {$role eq "main"} {
            dict set tracky $ch $net $y
        } else {
            dict lappend shields $ch [list $net $y $guarded]
        }
    }
    set y 0.0
    set xmax $xdev
    set rowend [dict create]
    foreach row $rows {
        lassign $row name kind units
        if {$kind eq "cap"} {
            set ch $name.c
            set ty [expr {$y + $capmargin}]
            foreach t [order [dict get $chnets $ch]] {
                place_track $ch $t [s $ty]
                set ty [expr {$ty + $pitch}]
            }
            set base [expr {$ty - $pitch + $capmargin + 0.6}]
            set x $xdev
            set top $base
            foreach u $units {
                lassign [unitcell cap_cmim [dict get $u w] [dict get $u l]] cname bb terms
                set bot [dict get $terms bottom]
                set tp [dict get $terms top]
                # The Metal5 plate's lower left corner at (x, base).
                set ox [expr {$x - [lindex $bot 0]}]
                set oy [expr {$base - [lindex $bot 1]}]
                box values 0 0 0 0
                getcell $cname child 0 0 parent [s $ox]um [s $oy]um
                lassign [dict get $u nets] ntop nbot
                lassign [captabs [expr {$ox + [lindex $bot 0]}] [expr {$ox + [lindex $bot 2]}] \
                    [expr {$ox + [lindex $tp 0]}] [expr {$ox + [lindex $tp 2]}]] xb xt
                # Bottom plate: Metal5 tab down its left quarter (draw::captabs) to its track
                # (Via4, Via3).
                set yb [dict get $tracky $ch $nbot]
                rect m5 [expr {$xb - $tab5/2}] [expr {$yb - $tab5/2}] \
                    [expr {$xb + $tab5/2}] [expr {$oy + [lindex $bot 1] + 0.1}]
                via via4 m4 m5 $xb $yb 0.4
                via via3 m3 m4 $xb $yb 0.4
                # Top plate: TopMetal1 tab down its right quarter, TopVia1 onto a Metal5 pad
                # in the channel, then Via4 and Via3 to its track.
                set yt [dict get $tracky $ch $ntop]
                rect m6 [expr {$xt - $tabt/2}] [expr {$yt - $tabt/2}] \
                    [expr {$xt + $tabt/2}] [expr {$oy + [lindex $tp 1] + 0.5}]
                rect m5 [expr {$xt - 0.41}] [expr {$yt - 0.41}] [expr {$xt + 0.41}] [expr {$yt + 0.41}]
                rect via5 [expr {$xt - 0.31}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] [expr {$yt + 0.31}]
                via via4 m4 m5 $xt $yt 0.4
                via via3 m3 m4 $xt $yt 0.4
                dict lappend stubs $ch [list $nbot $xb] [list $ntop $xt]
                set x [expr {$x + [lindex $bot 2] - [lindex $bot 0] + $capgap}]
                set top [expr {max($top, $oy + [lindex $bot 3])}]
            }
            set xmax [expr {max($xmax, $x)}]
            set y [expr {$top + $margin}]
            continue
        }

        # MOS row. Source/drain channel first.
        set rail [dict get $place::rails $kind]
        set ch $name.sd
        set ty [expr {$y + $margin}]
        foreach t [order [dict get $chnets $ch]] {
            place_track $ch $t [s $ty]
            set ty [expr {$ty + $pitch}]
        }
        set ytap [expr {$ty - $pitch + $margin + $tapw / 2.0 + 0.2}]
        set base [expr {$ytap + $tapw / 2.0 + $tapgap}]
        # Fingers, bottoms aligned on base.
        set x [expr {$xdev + 2.0}]
        set top $base
        set placed {}
        set reach {}
        foreach u $units {
            lassign [unitcell [dict get $u model] [dict get $u w] [dict get $u l]] cname bb terms
            set ox [expr {$x - [lindex $bb 0]}]
            set oy [expr {$base - [lindex $bb 1]}]
            box values 0 0 0 0
            getcell $cname child 0 0 parent [s $ox]um [s $oy]um
            if {[dict exists $u flip] && [dict get $u flip]} {
                # A mirrored finger (place.tcl's flip, abbaflip, mirror): the new instance,
                # selected, turned over about its own middle, and its terminals with it.
                sideways
                select clear
                set sx [expr {[lindex $bb 0] + [lindex $bb 2]}]
                set mirrored [dict create]
                dict for {t box} $terms {
                    lassign $box x0 y0 x1 y1
                    dict set mirrored $t [list [expr {$sx - $x1}] $y0 [expr {$sx - $x0}] $y1]
                }
                set terms $mirrored
            }
            lappend placed [list $u [s $ox] [s $oy] $terms]
            lappend reach [dict get $u dev] $x [expr {$oy + [lindex $bb 3]}]
            set x [expr {$x + [lindex $bb 2] - [lindex $bb 0] + $gap}]
            set top [expr {max($top, $oy + [lindex $bb 3])}]
        }
        set xend [expr {$x - $gap}]
        # Gate channel above the tallest finger.
        set gch $name.g
        set ty [expr {$top + $margin + 0.2}]
        foreach t [order [dict get $chnets $gch]] {
            place_track $gch $t [s $ty]
            set ty [expr {$ty + $pitch}]
        }
        set rowtop [expr {$ty - $pitch + $margin}]
        # Stubs: drain and source down to the source/drain channel, gate up to the gate channel.
        foreach p $placed {
            lassign $p u ox oy terms
            lassign [dict get $u nets] nd ng ns
            foreach {t net} [list d $nd s $ns] {
                lassign [dict get $terms $t] x0 y0 x1 y1
                set xc [s [expr {$ox + ($x0 + $x1) / 2.0}]]
                set yt [dict get $tracky $ch $net]
                set ye [stubend $pairs $tracky $ch $net $yt min]
                rect m2 [expr {$xc - $stubw/2}] [expr {$ye - $trw/2}] \
                    [expr {$xc + $stubw/2}] [expr {$oy + $y0 + 0.1}]
                via via2 m2 m3 $xc $yt
                dict lappend stubs $ch [list $net $xc]
            }
            lassign [dict get $terms g] x0 y0 x1 y1
            set xc [s [expr {$ox + ($x0 + $x1) / 2.0}]]
            set yt [dict get $tracky $gch $ng]
            set ye [stubend $pairs $tracky $gch $ng $yt max]
            rect m2 [expr {$xc - $stubw/2}] [expr {$oy + $y1 - 0.1}] \
                [expr {$xc + $stubw/2}] [expr {$ye + $trw/2}]
            via via2 m2 m3 $xc $yt
            dict lappend stubs $gch [list $ng $xc]
        }
        # Tap: a diffusion strip under the fingers, on the rail through one stub at its left.
        set xt0 [expr {$xdev}]
        set dtype [expr {$kind eq "nmos" ? "psd" : "nsd"}]
        set ctype [expr {$kind eq "nmos" ? "psc" : "nsc"}]
        tap $dtype $ctype $xt0 [expr {$ytap - $tapw/2}] $xend [expr {$ytap + $tapw/2}]
        set xs [s [expr {$xt0 + 0.6}]]
        via via1 m1 m2 $xs $ytap
        set yt [dict get $tracky $ch $rail]
        rect m2 [expr {$xs - $stubw/2}] [expr {$yt - $trw/2}] [expr {$xs + $stubw/2}] $ytap
        via via2 m2 m3 $xs $yt
        dict lappend stubs $ch [list $rail $xs]
        # Where the fingers reach farther above the strip than a tap may be (LU.a, LU.b), the
        # tap also runs up the row's left end, in the 2 um before the first finger, to 0.5 um
        # below the fingers' top, and every finger whose top lies beyond the strip's reach must
        # then start within that reach of this column.
        set striptop [expr {$ytap + $tapw / 2.0}]
        if {$top - $striptop > $tapreach} {
            set ct [expr {$top - 0.5}]
            tap $dtype $ctype $xt0 [expr {$ytap - $tapw/2}] [expr {$xt0 + $tapw}] $ct
            # Metal1 filled out to the rail's via pad, which would leave a notch (M1.b).
            rect m1 [expr {$xt0 + 0.02}] [expr {$ytap - $tapw/2 + 0.07}] \
                [expr {$xs + $trw / 2.0}] [expr {$ytap + $trw / 2.0}]
            foreach {key fx ftop} $reach {
                if {$ftop - $striptop > $tapreach && $fx - ($xt0 + $tapw) > $tapreach} {
                    error "row $name: $key reaches [format %.2f [expr {$ftop - $striptop}]] um\
                        above its tap and starts [format %.2f [expr {$fx - $xt0 - $tapw}]] um\
                        from the tap's column (at most $tapreach um from a tap)"
                }
            }
        }
        if {$kind eq "pmos"} {
            rect nwell [expr {$xt0 - $wellx}] [expr {$ytap - $tapw/2 - $wellx}] \
                [expr {$xend + $wellx}] $top
        }
        set xmax [expr {max($xmax, $xend)}]
        dict set rowend $name.sd $xend
        dict set rowend $name.g $xend
        set y $rowtop
    }
    # Right-hand trunks (SIDES right): beyond the last finger of every row whose channels hold
    # one of them, mirroring the near trunks' distance from the first fingers.
    if {[llength $right]} {
        set xr 0
        dict for {ch nets} $chnets {
            foreach net $right {
                if {$net in $nets && [dict exists $rowend $ch]} {
                    set xr [expr {max($xr, [dict get $rowend $ch])}]
                }
            }
        }
        set x [expr {$xr + ($xdev + 2.0) - $xleft}]
        foreach net $right {
            dict set trunkx $net [s $x]
            set x [expr {$x + $tpitch}]
        }
    }

    # --- tracks and trunks ---
    set span [dict create]
    set guardy {}
    dict for {ch list} $stubs {
        set lo [dict create]
        set hi [dict create]
        foreach st $list {
            lassign $st net x
            if {![dict exists $lo $net] || $x < [dict get $lo $net]} {dict set lo $net $x}
            if {![dict exists $hi $net] || $x > [dict get $hi $net]} {dict set hi $net $x}
        }
        set from [dict create]
        if {[llength $pairs]} {
            # Matched pairs: both tracks over one span, from the first trunk (or stub) of the
            # two to the last stub of the two.
            set spans [dict create]
            dict for {net yt} [dict get $tracky $ch] {
                set x0 [expr {[dict exists $trunkx $net] ? [dict get $trunkx $net] : [dict get $lo $net]}]
                dict set spans $net [list $x0 [dict get $hi $net]]
            }
            dict for {net sp} [place::balance $spans $pairs] {
                if {$net ni $pairs} continue
                dict set from $net [s [lindex $sp 0]]
                dict set hi $net [s [lindex $sp 1]]
            }
            # A guard's own track beside a guarded net reaches at least as far as the guarded
            # net's track, as the guard's shields do.
            dict for {g gd} $guards {
                if {[dict exists $hi $g] && [dict exists $hi $gd]} {
                    dict set hi $gd [expr {max([dict get $hi $gd], [dict get $hi $g])}]
                }
            }
        }
        set list {}
        dict for {net yt} [dict get $tracky $ch] {
            set x0 [expr {[dict exists $from $net] ? [dict get $from $net] : [dict get $lo $net]}]
            lappend list [list $net $yt $x0 [dict get $hi $net]]
        }
        # A shield runs from its net's trunk to the end of the guarded net's track.
        if {[dict exists $shields $ch]} {
            foreach sh [dict get $shields $ch] {
                lassign $sh net yt guarded
                lappend list [list $net $yt [dict get $trunkx $net] [dict get $hi $guarded]]
            }
        }
        foreach tr $list {
            lassign $tr net yt x0 x1
            if {[dict exists $trunkx $net]} {
                set xt [dict get $trunkx $net]
                if {$net in $right} {
                    # A right-hand trunk: the track runs from its first stub to the trunk.
                    set x1 $xt
                } else {
                    set x0 $xt
                }
                # A matched pair's track may start left of its own trunk, under its partner's.
                if {[dict exists $from $net]} {set x0 [expr {min($xt, [dict get $from $net])}]}
                via via3 m3 m4 $xt $yt
                if {![dict exists $span $net]} {dict set span $net [list $yt $yt]}
                lassign [dict get $span $net] a b
                dict set span $net [list [expr {min($a, $yt)}] [expr {max($b, $yt)}]]
                lappend guardy $net $yt
            }
            rect m3 [expr {$x0 - $trw/2}] [expr {$yt - $trw/2}] [expr {$x1 + $trw/2}] [expr {$yt + $trw/2}]
        }
    }
    # Matched pairs' trunks: one vertical span for both.
    if {[llength $pairs]} {set span [place::balance $span $pairs]}
    # The guards' second trunks: beside the guarded net's trunk over its whole span, tied to every
    # track of the guard that crosses them.
    dict for {g xlist} $shieldx {
        set gd [dict get $guards $g]
        lassign [dict get $span $g] a b
        set a [expr {$a - $pitch}]
        set b [expr {$b + $pitch}]
        foreach xs $xlist {
            rect m4 [expr {$xs - $trw/2}] [expr {$a - 0.3}] [expr {$xs + $trw/2}] [expr {$b + 0.3}]
            foreach {net yt} $guardy {
                if {$net eq $gd && $yt >= $a && $yt <= $b} {via via3 m3 m4 $xs $yt}
            }
        }
    }
    foreach net $trunks {
        set xt [dict get $trunkx $net]
        lassign [dict get $span $net] a b
        # At least 0.6 um long: Metal4 area 0.144 um2.
        rect m4 [expr {$xt - $trw/2}] [expr {$a - 0.3}] [expr {$xt + $trw/2}] [expr {$b + 0.3}]
        if {$net ni $ports && [info exists ::env(LAYOUT_NETLABELS)]} {
            # Debugging only (LAYOUT_NETLABELS set): inner nets named as signoff names them.
            box values [s [expr {$xt - 0.1}]]um [s [expr {$a - 0.1}]]um \
                [s [expr {$xt + 0.1}]]um [s [expr {$a + 0.1}]]um
            label $net c m4
        }
        if {$net in $ports} {
            # The port's label on its trunk, in the top cell.
            set yl [s [expr {($a + $b) / 2.0}]]
            box values [s [expr {$xt - 0.1}]]um [s [expr {$yl - 0.1}]]um \
                [s [expr {$xt + 0.1}]]um [s [expr {$yl + 0.1}]]um
            label $net c m4
            select area label
            port make [expr {[lsearch -exact $ports $net] + 1}]
            select clear
        }
    }

    select top cell
    lassign [box values] bx0 by0 bx1 by1
    puts [format "%s: %d rows, %d trunks, %.1f x %.1f um" $cell [llength $rows] \
        [llength $trunks] [expr {$bx1 - $bx0}] [expr {$by1 - $by0}]]
    gds write $out/$cell.gds
    puts "$cell: wrote $out/$cell.gds"
}

