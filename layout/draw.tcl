# ==============================================================================
# draw.tcl  drawing primitives that the block scripts share
# ==============================================================================
# Sourced by each layout/dorail_*.tcl from the project's root. It paints,
# makes the kit's unit cells and rings, places rows of units, and keeps the
# track list and the span of each bus line, and places cells over cells with
# their wires; each block's unit table, floor plan, matching and wiring stay
# in its own script.

# Gate contact of a kit cell drawn with botc 0, from the top of its diffusion,
# and the shift of its diffusion below the cell origin
array set pad_low  {n 0.16  p 0.205}
array set pad_high {n 0.39  p 0.435}
array set shift    {n 0.155 p 0.18}

proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# straight strap, horizontal or vertical, from its centre line
proc hstrap {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vstrap {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

proc via {layer x y {wide 0.4} {high 0.4}} {
    rect $layer [expr {$x - $wide / 2.0}] [expr {$y - $high / 2.0}] \
                [expr {$x + $wide / 2.0}] [expr {$y + $high / 2.0}]
}

proc kind {type} { return [string index $type 0] }

proc tap_types {type} {
    if {[kind $type] eq "n"} { return {psd psc} }
    return {nsd nsc}
}

proc iota {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} { lappend values $i }
    return $values
}

# every track a net gets, for the bus that joins them, and the left end of
# each track at its first via, keyed net,y
set tracks [dict create]
set track_start [dict create]
proc add_track {net y} {
    global tracks
    dict lappend tracks $net $y
}

# one kit cell for each unit device of the global table device(name),
# {type w l nf ...}, with gate contacts on top
set cells [dict create]
proc unit_cell {name} {
    global device cells
    if {[dict exists $cells $name]} { return [dict get $cells $name] }
    lassign $device($name) type w l nf
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type \
                  w $w l $l nf $nf guard 0 topc 1 botc 0]
    dict set cells $name $cell
    return $cell
}

# The kit's ring procedure, centred on the box, around an NMOS (kind n) or PMOS
# region, with metal 1 on its left side where the net's track lands and, with
# right set, on its right side too.
proc guard_ring {kind x1 y1 x2 y2 {right 0}} {
    if {$kind eq "n"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set parameters [dict merge $sky130::ruleset $types \
        {full_metal 1 glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100 \
         viagl 100 viagt 0 viagb 0} [list viagr [expr {$right ? 100 : 0}]]]
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    box values [grid $xc]um [grid $yc]um [grid $xc]um [grid $yc]um
    sky130::guard_ring [grid [expr {$x2 - $x1}]] [grid [expr {$y2 - $y1}]] $parameters
}

# ------------------------------------------------------------------------------
# Row of units
# ------------------------------------------------------------------------------
# Units of the table device read left to right: "-" leaves a gap, "|" the
# room for two wells, whose x goes to the global list wells, and a trailing *
# turns a unit's source to the right. The row's source and drain tracks start
# at y_floor, and its diffusions sit above them. Source and drain columns drop
# in metal 1 to those tracks, gate contacts rise to the tracks above the row,
# and the left edge of each track's first via goes to track_start, for a block
# that starts its tracks there. Taps is none, column (well taps after each
# unit, for tall units more than 15 um from the ring at their centre, LU.3) or
# row (well taps in the clear band above the gate contacts, for rows too far
# from the ring for LU.2 or LU.3). Returns the row's extent {x1 y1 x2 y2} with
# its tracks.

proc place_row {units x_left y_floor {taps none}} {
    global device unit_gap group_gap tap_gap track_width track_pitch track_clear
    global ring_margin ring_gap pad_low pad_high shift wells track_start

    set entries [lsearch -all -inline -not -regexp $units {^[-|]$}]
    lassign $device([string trimright [lindex $entries 0] *]) row_type
    lassign [tap_types $row_type] tap contact

    # nets of the row, in order of first use, and the top of its gate contacts
    set sd_nets {}
    set gate_nets {}
    set pad_top 0
    foreach entry $entries {
        lassign $device([string trimright $entry *]) type w l nf drain gate source
        foreach net [list $source $drain] {
            if {$net ni $sd_nets} { lappend sd_nets $net }
        }
        if {$gate ni $gate_nets} { lappend gate_nets $gate }
        set pad_top [expr {max($pad_top, $w + $pad_high([kind $type]))}]
    }

    set y_bottom [expr {$y_floor + $track_clear + [llength $sd_nets] * $track_pitch}]
    set pad_top [expr {$y_bottom + $pad_top}]
    foreach net $sd_nets index [iota [llength $sd_nets]] {
        set sd_y($net) [expr {$y_bottom - $track_clear - $index * $track_pitch - $track_width / 2.0}]
    }
    foreach net $gate_nets index [iota [llength $gate_nets]] {
        set gate_y($net) [expr {$pad_top + $track_clear + $index * $track_pitch + $track_width / 2.0}]
    }

    # units
    set x $x_left
    set wells {}
    foreach entry $units {
        if {$entry eq "-"} { set x [expr {$x + $group_gap}]; continue }
        if {$entry eq "|"} {
            set x [expr {$x - $unit_gap + $ring_margin}]
            lappend wells $x
            set x [expr {$x + $ring_gap + $ring_margin}]
            continue
        }
        set name [string trimright $entry *]
        set flipped [expr {$entry ne $name}]
        lassign $device($name) type w l nf drain gate source
        set pitch [expr {$l + 0.29}]
        set half [expr {$nf * $pitch / 2.0 + 0.145}]
        set x0 [expr {$x + $half}]
        set y0 [expr {$y_bottom + $w / 2.0 + $shift([kind $type])}]
        box values [grid $x0]um [grid $y0]um [grid $x0]um [grid $y0]um
        getcell [unit_cell $name] child 0 0

        # source and drain columns
        for {set column 0} {$column <= $nf} {incr column} {
            set cx [expr {$x0 + ($column - $nf / 2.0) * $pitch}]
            set net [expr {($column % 2 == 0) != $flipped ? $source : $drain}]
            set ty $sd_y($net)
            vstrap m1 $cx [expr {$ty - $track_width / 2.0}] [expr {$y_bottom + 0.1}] 0.23
            via via1 $cx $ty 0.26 $track_width
            if {![info exists first($net,sd)]} { set first($net,sd) [expr {$cx - 0.13}] }
        }

        # gate contacts
        for {set finger 0} {$finger < $nf} {incr finger} {
            set gx [expr {$x0 + ($finger - ($nf - 1) / 2.0) * $pitch}]
            set ty $gate_y($gate)
            vstrap m1 $gx [expr {$y_bottom + $w + $pad_low([kind $type])}] [expr {$ty + $track_width / 2.0}] 0.26
            via via1 $gx $ty 0.26 $track_width
            if {![info exists first($gate,gate)]} { set first($gate,gate) [expr {$gx - 0.13}] }
        }

        if {$taps eq "column"} {
            set tap_x [expr {$x0 + $half + $tap_gap / 2.0}]
            vstrap $tap $tap_x $y_bottom [expr {$y_bottom + $w}] 0.41
            box values [grid $tap_x]um [grid [expr {$y_bottom + $w / 2.0}]]um \
                       [grid $tap_x]um [grid [expr {$y_bottom + $w / 2.0}]]um
            sky130::draw_contact 0 [expr {$w - 0.4}] 0 0.08 0.17 $tap $contact li vert
            set x [expr {$x0 + $half + $tap_gap}]
        } else {
            set x [expr {$x0 + $half + $unit_gap}]
        }
    }

    if {$taps eq "row"} {
        set tap_y [expr {$pad_top + 0.5}]
        hstrap $tap $x_left $x $tap_y 0.41
        box values [grid [expr {($x_left + $x) / 2.0}]]um [grid $tap_y]um \
                   [grid [expr {($x_left + $x) / 2.0}]]um [grid $tap_y]um
        sky130::draw_contact [expr {$x - $x_left - 0.4}] 0 0 0.08 0.17 $tap $contact li horz
    }

    foreach net $sd_nets {
        add_track $net $sd_y($net)
        dict set track_start $net,$sd_y($net) $first($net,sd)
    }
    foreach net $gate_nets {
        add_track $net $gate_y($net)
        dict set track_start $net,$gate_y($net) $first($net,gate)
    }
    set y_high [expr {$pad_top + $track_clear + [llength $gate_nets] * $track_pitch}]
    return [list $x_left $y_floor $x $y_high]
}

# ------------------------------------------------------------------------------
# Bus lines
# ------------------------------------------------------------------------------

# span of each bus line
proc reach {net y} {
    global bus_low bus_high
    if {![info exists bus_low($net)] || $y < $bus_low($net)}   { set bus_low($net) $y }
    if {![info exists bus_high($net)] || $y > $bus_high($net)} { set bus_high($net) $y }
}

# a net's label at x y, and its port if the global list ports holds it
proc pin {net layer x y} {
    global ports
    box values [grid [expr {$x - 0.2}]]um [grid [expr {$y - 0.2}]]um \
               [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c $layer
    if {$net in $ports} { port make [expr {[lsearch $ports $net] + 1}] }
}

# ------------------------------------------------------------------------------
# Cells over cells
# ------------------------------------------------------------------------------
# The op-amp and the filter place cells that Magic reads back from their GDS.
# Each placed cell's origin goes to origin(CELL), its port labels to
# label(CELL,NET) and, if it is placed mirrored left to right, a 1 to
# mirrored(CELL), so that at gives a port in the parent.

# lower left corner of a cell's extent, in um
proc corner {cell} {
    load $cell
    box values 0 0 0 0
    select top cell
    lassign [box values] x1 y1
    return [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
}

proc extent {cell} {
    load $cell
    box values 0 0 0 0
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
}

# every port's label centre, in the cell's own um
proc read_labels {cell nets} {
    global label
    load $cell
    box values 0 0 0 0
    foreach net $nets {
        findlabel $net
        lassign [box values] x1 y1 x2 y2
        set label($cell,$net) [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
    }
}

# a placed cell's port in the parent, for a cell mirrored left to right
# (mirrored(CELL) set) too
proc at {cell net} {
    global label origin mirrored
    lassign $origin($cell) ox oy
    lassign $label($cell,$net) lx ly
    if {[info exists mirrored($cell)]} { set lx [expr {-$lx}] }
    return [list [expr {$ox + $lx}] [expr {$oy + $ly}]]
}
proc x_of {cell net} { return [lindex [at $cell $net] 0] }
proc y_of {cell net} { return [lindex [at $cell $net] 1] }

# a cell placed at its origin in the loaded parent, mirrored where
# mirrored(CELL) is set
proc place_cell {cell} {
    global origin mirrored
    lassign $origin($cell) ox oy
    box values [grid $ox]um [grid $oy]um [grid $ox]um [grid $oy]um
    if {[info exists mirrored($cell)]} {
        getcell $cell child 0 0 h
    } else {
        getcell $cell child 0 0
    }
}

# A wire runs through its points. Vertical legs are metal 3, so a leg that
# starts on a port extends that port's bus line within its own column;
# horizontal legs are metal 4. A via joins the legs wherever a horizontal leg
# starts or ends.

set wire_width 0.4

proc wire {points} {
    global wire_width
    set half [expr {$wire_width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        if {abs($x2 - $x1) < 1e-6} {
            rect m3 [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
        } else {
            rect m4 [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
        }
    }
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $points [expr {2 * $i}]]
        set y [lindex $points [expr {2 * $i + 1}]]
        set touches 0
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j < 0 || $j >= $count} continue
            if {abs([lindex $points [expr {2 * $j + 1}]] - $y) < 1e-6 &&
                abs([lindex $points [expr {2 * $j}]] - $x) > 1e-6} { set touches 1 }
        }
        if {$touches} { via via3 $x $y }
    }
}
