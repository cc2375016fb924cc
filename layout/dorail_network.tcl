# ==============================================================================
# dorail_network.tcl  layout of the filter network with capacitor trim
# ==============================================================================

# ------------------------------------------------------------------------------
# Unit tables
# ------------------------------------------------------------------------------

# resistor segments from the bottom: name, left end, right end
set resistor_column {
    D    vss   vss
    R1A  in    r1_1
    R2D  inp   r2_3
    R2C  r2_2  r2_3
    R1B  r1_2  r1_1
    R1C  r1_2  r1_3
    R2B  r2_2  r2_1
    R2A  x     r2_1
    R1D  x     r1_3
    D    vss   vss
}

# capacitor units, top row first, each group symmetric about the centre
set cap_table {
    {C1   C2   C1   C1   C2   C1   C1   C2   C1   C1   C2   C1   C1   C2   C1  }
    {C1   C2   C1   C1   C2   C1   C1   C2   C1   C1   C2   C1   C1   C2   C1  }
    {C1   C2   C1   C1   C2   C1   C1   C2   C1   C1   C2   C1   C1   C2   C1  }
    {C1   C2   C1   C1U4 C2U4 C1U4 C1U4 C2U4 C1U4 C1U4 C2U4 C1U4 C1   C2   C1  }
    {C1U4 C2U4 C1U4 C1U4 C2U4 C1U4 C1U4 C2U4 C1U4 C1U4 C2U4 C1U4 C1U4 C2U4 C1U4}
    {C1U3 C2U3 C1U3 C1U3 C2U3 C1U3 C1U2 C2U2 C1U2 C1U3 C2U3 C1U3 C1U3 C2U3 C1U3}
    {C1U2 C2U2 C1U2 C1U1 C2U1 C1U1 C1U0 C2U0 C1U0 C1U1 C2U1 C1U1 C1U2 C2U2 C1U2}
    {C1U3 C2U3 C1U3 C1U3 C2U3 C1U3 C1U2 C2U2 C1U2 C1U3 C2U3 C1U3 C1U3 C2U3 C1U3}
    {C1U4 C2U4 C1U4 C1U4 C2U4 C1U4 C1U4 C2U4 C1U4 C1U4 C2U4 C1U4 C1U4 C2U4 C1U4}
    {C1   C2   C1   C1U4 C2U4 C1U4 C1U4 C2U4 C1U4 C1U4 C2U4 C1U4 C1   C2   C1  }
    {C1   C2   C1   C1   C2   C1   C1   C2   C1   C1   C2   C1   C1   C2   C1  }
    {C1   C2   C1   C1   C2   C1   C1   C2   C1   C1   C2   C1   C1   C2   C1  }
    {C1   C2   C1   C1   C2   C1   C1   C2   C1   C1   C2   C1   C1   C2   C1  }
}

# top and bottom plate nets
array set plate {C1 {x out}  C2 {inp vss}}
foreach bit {0 1 2 3 4} {
    set plate(C1U$bit) [list x p1_$bit]
    set plate(C2U$bit) [list inp p2_$bit]
}

# switch rows of each bit
set nmos_row {MS1N MH1N MS2N MH2N - MIN}
set pmos_row {MS1P MH1P MH2P - MIP}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# w is the finger width and nf the fingers of a unit. Nets are drain, gate and
# source. An @ stands for the bit and bin for 2^bit fingers. The lvt NMOS are
# drawn as 1 um fingers, because the kit's models of the 3 to 5 um width bin
# are broken at L 0.42 to 0.6 um.

set switch_table {
    MS1N  nfet_01v8_lvt  1  0.42  bin  p1_@    trim@   out
    MH1N  nfet_01v8_lvt  1  0.42  1    p1_@    trim@b  x
    MS2N  nfet_01v8_lvt  1  0.42  bin  p2_@    trim@   vss
    MH2N  nfet_01v8_lvt  1  0.42  1    p2_@    trim@b  out
    MIN   nfet_01v8      1  0.15  1    trim@b  trim@   vss
    MS1P  pfet_01v8_lvt  2  0.35  bin  p1_@    trim@b  out
    MH1P  pfet_01v8_lvt  1  0.35  1    p1_@    trim@   x
    MH2P  pfet_01v8_lvt  1  0.35  1    p2_@    trim@   out
    MIP   pfet_01v8      2  0.15  1    trim@b  trim@   vdd
}

foreach bit {0 1 2 3 4} {
    foreach {name type w l nf drain gate source} $switch_table {
        if {$nf eq "bin"} { set nf [expr {1 << $bit}] }
        set device($name$bit) [string map [list @ $bit] \
            [list $type $w $l $nf $drain $gate $source]]
    }
}

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------

set unit_gap      0.6     ;# diffusion to diffusion between units
set group_gap     3.0     ;# before a unit group after "-"
set track_width   0.4
set track_pitch   1.0
set track_clear   1.0     ;# diffusion, gate contact or resistor end to the first track
set ring_margin   1.5     ;# tracks and devices to the guard ring centre
set ring_gap      4.0     ;# between guard rings
set row_gap       1.0     ;# between the tracks of two rows in one ring
set bus_pitch     1.2
set bus_width     0.4
set block_gap     3.0     ;# between the array, buses and rings

set res_length    29.3
set res_pitch     2.4     ;# between resistor segments
set res_end       15.65   ;# segment centre to its end contact's centre
set res_reach     16.7    ;# segment centre to its end contact's outer edge
set res_first     2.0     ;# ring centre to the first segment

set cap_side      8.6
set cap_pitch     12.0    ;# capm to the next bottom plate 1.34 um (capm.11)
set channel_clear 1.4     ;# row below to the first track, also for capm.11
set channel_pitch 0.8
set line_width    2.0     ;# top plate straps and the x and inp lines
set line_gap      2.0     ;# array to the x and inp lines

# kit cap_mim_m3_1 cell, from its origin
set plate_half_w  [expr {$cap_side / 2.0 + 0.93}]     ;# bottom plate
set plate_half_h  [expr {$cap_side / 2.0 + 0.2}]
set top_x        -0.73                                ;# top plate centre
set top_half_h    [expr {$cap_side / 2.0 - 0.195}]
set stub_x        [expr {$plate_half_w - 1.03}]       ;# bottom plate stub, clear of the top plate strap

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# grid, rect, hstrap, vstrap, via, kind, tap_types, iota, add_track, unit_cell,
# guard_ring, place_row, reach, pin and the gate-contact offsets
source layout/draw.tcl

# metal 2 to metal 4, on metal 3 of its minimum area
proc stack {x y} {
    via via2 $x $y
    via m3 $x $y 0.5 0.5
    via via3 $x $y
}

proc first_use {nets} {
    set order {}
    foreach net $nets {
        if {$net ni $order} { lappend order $net }
    }
    return $order
}

proc bus {nets x} {
    global bus_x bus_pitch
    foreach net $nets {
        set bus_x($net) $x
        set x [expr {$x + $bus_pitch}]
    }
}

proc place {cell x y args} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell {*}$args child 0 0
}

# rows of bits 0 to 4 upwards, to their right edge and top
proc place_bits {row x_left y_floor} {
    global row_gap
    set right $x_left
    set y $y_floor
    foreach bit {0 1 2 3 4} {
        set units {}
        foreach name $row { lappend units [expr {$name eq "-" ? "-" : "$name$bit"}] }
        lassign [place_row $units $x_left $y row] x_low y_low x_high y_high
        set right [expr {max($right, $x_high)}]
        set y [expr {$y_high + $row_gap}]
    }
    return [list $right [expr {$y - $row_gap}]]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# The kit's generator leaves the box in the cell it drew, so every cell is
# made before the top cell is opened.
foreach name [array names device] { unit_cell $name }
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
                  l $res_length guard 0]
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side]

load dorail_network
box values 0 0 0 0
snap internal

set floor 0.0

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# Under each row runs a channel with one metal 2 track per bottom plate net.
# Every unit drops a metal 3 stub from its bottom plate to its net's track.

set cap_rows [lreverse $cap_table]
set columns [llength [lindex $cap_rows 0]]
foreach column [iota $columns] {
    set cap_x($column) [expr {$plate_half_w + $column * $cap_pitch}]
}
set array_right [expr {$cap_x([expr {$columns - 1}]) + $plate_half_w}]

set channels {}
set y $floor
foreach units $cap_rows {
    set nets {}
    foreach group $units { lappend nets [lindex $plate($group) 1] }
    set nets [first_use $nets]
    foreach net $nets index [iota [llength $nets]] {
        set channel_y($net) [expr {$y + $channel_clear + $index * $channel_pitch}]
    }
    set cy [expr {$y + $channel_clear + [llength $nets] * $channel_pitch + $plate_half_h}]

    foreach group $units column [iota $columns] {
        set net [lindex $plate($group) 1]
        place $cap $cap_x($column) $cy
        set sx [expr {$cap_x($column) + $stub_x}]
        vstrap m3 $sx [expr {$channel_y($net) - 0.2}] [expr {$cy - $plate_half_h + 0.1}] 0.4
        via via2 $sx $channel_y($net)
        if {![info exists start($net)]} { set start($net) $sx }
    }
    foreach net $nets {
        lappend channels $net $channel_y($net) $start($net)
    }
    array unset start
    lappend row_y $cy
    set y [expr {$cy + $plate_half_h}]
}
set array_top $y

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

# bus lines between the array and the switches
set bus_left_nets  {x vss p2_0 p2_1 p2_2 p2_3 p2_4 p1_0 p1_1 p1_2 p1_3 p1_4 out}
set bus_right_nets {vdd trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b}
bus $bus_left_nets [expr {$array_right + $block_gap}]
set ring_left [expr {$bus_x(out) + $block_gap}]

# NMOS rows in a substrate ring on vss
set x_left [expr {$ring_left + $ring_margin}]
lassign [place_bits $nmos_row $x_left [expr {$floor + $ring_margin}]] nmos_right nmos_top
set nmos_top [expr {$nmos_top + $ring_margin}]

# PMOS rows in a well on vdd
set pmos_low [expr {$nmos_top + $ring_gap}]
lassign [place_bits $pmos_row $x_left [expr {$pmos_low + $ring_margin}]] pmos_right pmos_high
set pmos_high [expr {$pmos_high + $ring_margin}]

set ring_right [expr {max($nmos_right, $pmos_right) + $ring_margin}]
guard_ring n $ring_left $floor    $ring_right $nmos_top
guard_ring p $ring_left $pmos_low $ring_right $pmos_high

# bus lines right of the switches
bus $bus_right_nets [expr {$ring_right + $block_gap}]

# ------------------------------------------------------------------------------
# Resistor column
# ------------------------------------------------------------------------------
# The segments lie on their side in a substrate ring over the PMOS well. The
# dummies' ends run to the ring, all others to their net's track.

set left_nets {}
set right_nets {}
foreach {name left right} $resistor_column {
    if {$left ne "vss"}  { lappend left_nets $left }
    if {$right ne "vss"} { lappend right_nets $right }
}
set left_nets  [first_use $left_nets]
set right_nets [first_use $right_nets]

set res_left $ring_left
set res_x [expr {$res_left + $ring_margin + ([llength $left_nets] - 1) * $track_pitch \
                 + $track_clear + $res_reach}]
foreach net $left_nets index [iota [llength $left_nets]] {
    set res_track($net) [expr {$res_x - $res_reach - $track_clear - $index * $track_pitch}]
}
foreach net $right_nets index [iota [llength $right_nets]] {
    set res_track($net) [expr {$res_x + $res_reach + $track_clear + $index * $track_pitch}]
}
set res_right  [expr {$res_track([lindex $right_nets end]) + $ring_margin}]
set res_bottom [expr {$pmos_high + $ring_gap}]
set res_top    [expr {$res_bottom + 2 * $res_first + ([llength $resistor_column] / 3 - 1) * $res_pitch}]

set y [expr {$res_bottom + $res_first}]
foreach {name left right} $resistor_column {
    place $resistor $res_x $y 90
    foreach net [list $left $right] side {-1 1} {
        set contact [expr {$res_x + $side * $res_end}]
        if {$net eq "vss"} {
            set end [expr {$side < 0 ? $res_left : $res_right}]
        } else {
            set end $res_track($net)
            via via1 $end $y
            lappend res_ends($net) $y
        }
        hstrap m1 [expr {min($contact, $end)}] [expr {max($contact, $end)}] $y $track_width
    }
    set y [expr {$y + $res_pitch}]
}
guard_ring n $res_left $res_bottom $res_right $res_top 1

foreach net [concat $left_nets $right_nets] {
    set low($net)  [expr {[tcl::mathfunc::min {*}$res_ends($net)] - 0.2}]
    set high($net) [expr {[tcl::mathfunc::max {*}$res_ends($net)] + 0.2}]
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

# channel tracks
foreach {net y x_start} $channels {
    hstrap m2 [expr {$x_start - 0.2}] [expr {$bus_x($net) + 0.2}] $y $track_width
    via via2 $bus_x($net) $y
    reach $net $y
}

# Switch tracks of the left bus leave their ring in metal 2 and cross to their
# line in metal 4, because the channel tracks hold metal 2 there.
set hop_x [expr {$ring_left - $block_gap / 2.0}]
dict for {net ys} $tracks {
    foreach y $ys {
        if {$net in $bus_right_nets} {
            hstrap m2 [expr {$ring_left - 0.2}] [expr {$bus_x($net) + 0.2}] $y $track_width
            via via2 $bus_x($net) $y
        } else {
            hstrap m2 [expr {$hop_x - 0.2}] $ring_right $y $track_width
            stack $hop_x $y
            hstrap m4 [expr {$bus_x($net) - 0.2}] [expr {$hop_x + 0.2}] $y $track_width
            via via3 $bus_x($net) $y
        }
        reach $net $y
    }
}

# switch rings to their supply tracks
foreach {net low_y high_y} [list vss $floor $nmos_top vdd $pmos_low $pmos_high] {
    foreach y [dict get $tracks $net] {
        if {$y > $low_y && $y < $high_y} { via via1 $ring_left $y 0.26 $track_width }
    }
}

# The resistor ring meets vss at its top dummy, which lies above every channel
# track that crosses the bus.
set y [expr {$res_top - $res_first}]
hstrap m2 [expr {$bus_x(vss) - 0.2}] [expr {$res_left + 0.2}] $y $track_width
via via2 $bus_x(vss) $y
via via1 $res_left $y 0.26 $track_width
reach vss $y

# ------------------------------------------------------------------------------
# Top plates
# ------------------------------------------------------------------------------

# column straps to the x line below and the inp line above
set x_line_y   [expr {$floor - $line_gap}]
set inp_line_y [expr {max($array_top, $res_top) + $line_gap}]
set bottom_units [lindex $cap_rows 0]
set first_row [lindex $row_y 0]
set last_row  [lindex $row_y end]
foreach column [iota $columns] {
    set sx [expr {$cap_x($column) + $top_x}]
    if {[lindex $plate([lindex $bottom_units $column]) 0] eq "x"} {
        vstrap m4 $sx $x_line_y [expr {$last_row + $top_half_h}] $line_width
        if {![info exists x_first]} { set x_first $sx }
    } else {
        vstrap m4 $sx [expr {$first_row - $top_half_h}] $inp_line_y $line_width
        if {![info exists inp_first]} { set inp_first $sx }
    }
}

# x line
hstrap m4 [expr {$x_first - $line_width / 2.0}] [expr {$bus_x(x) + 0.2}] $x_line_y $line_width
via via3 $bus_x(x) $x_line_y
reach x $x_line_y

# resistor x end, under its ring to the x bus line
set y [expr {$pmos_high + $ring_gap / 2.0}]
vstrap m2 $res_track(x) $y $high(x) $track_width
stack $res_track(x) $y
hstrap m4 [expr {$bus_x(x) - 0.2}] [expr {$res_track(x) + 0.2}] $y $track_width
via via3 $bus_x(x) $y
reach x $y

# inp line, to the resistor's inp end over its ring
vstrap m2 $res_track(inp) $low(inp) $inp_line_y $track_width
stack $res_track(inp) $inp_line_y
hstrap m4 [expr {$inp_first - $line_width / 2.0}] [expr {$res_track(inp) + 0.2}] $inp_line_y $line_width

# other resistor tracks, with in up to its pin over the ring
set high(in) [expr {$res_top + 1.0}]
foreach net [concat $left_nets $right_nets] {
    if {$net ni {x inp}} { vstrap m2 $res_track($net) $low($net) $high($net) $track_width }
}

# ------------------------------------------------------------------------------
# Bus lines and pins
# ------------------------------------------------------------------------------

set ports {vdd vss in inp out trim0 trim1 trim2 trim3 trim4}

# pins, with labels on x, p1_* and p2_* for probes
foreach net [concat $bus_left_nets $bus_right_nets] {
    vstrap m3 $bus_x($net) [expr {$bus_low($net) - 1.2}] [expr {$bus_high($net) + 0.2}] $bus_width
    if {![string match trim*b $net]} { pin $net m3 $bus_x($net) [expr {$bus_low($net) - 0.8}] }
}
pin in m2 $res_track(in) [expr {$high(in) - 0.4}]
pin inp m4 [expr {$inp_first + 1.0}] $inp_line_y

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "dorail_network: [box width] x [box height] internal units"
file mkdir build/layout
gds write build/layout/dorail_network.gds
quit -noprompt
