# ==============================================================================
# draw.tcl  drawing primitives that the block scripts share
# ==============================================================================
# Sourced by each layout/dorail_*.tcl from the project's root. It paints,
# makes the kit's unit cells and rings, and keeps the track list; placement,
# matching and wiring stay in each block's own script.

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

# every track a net gets, for the bus that joins them
set tracks [dict create]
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
