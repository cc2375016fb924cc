# ==============================================================================
# dorail_classab.tcl  layout of the class-AB output stage and its bias copies
# ==============================================================================

# ------------------------------------------------------------------------------
# Unit table
# ------------------------------------------------------------------------------
# Rows read left to right, "-" leaves a gap and "|" the room for two wells. A
# trailing * turns a unit's source to the right. The bias copies MB15 and MB12
# have one unit for every 6.67 of M40 and every 7.5 of M39, spread along the
# same row, so that the quiescent current follows gradients across the output
# array. Each power-down switch sits at the end of the row whose gates it pulls.

set output_n_row {DN M40 M40 M40 MB15 M40 M40 M40 M40 M40 M40 M40 MB15
                  M40* M40* M40* M40* M40* M40* M40* MB15* M40* M40* M40* DN*}
set m39_row      {DP M39 M39 M39 MB12 M39 M39 M39 M39 M39
                  M39* M39* M39* M39* MB12* M39* M39* M39* DP*}
set control_n_row {MB23 M46 - M44 MB16 - MB33 MB14* MB14 MB33*}
set control_p_row {M43 | MB13}
set output_p_row [concat $m39_row - M45 MB27 MB34]
set mirror_p_row {MB17 MB32 MB31 MB31* MB32* MB17*}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One unit is one kit device cell. w is the finger width and nf the fingers of
# a unit, so the schematic's W is w * nf * units. Nets are drain, gate, source.

# MB17's unit is 43 um wide, 7.5% over MB31's, for more M40 current and the
# phase margin that extraction takes at ss devices with RC low.
array set device {
    M39   {pfet_01v8_lvt  7.7 0.7   1  out       gp        vdd}
    MB12  {pfet_01v8_lvt  7.7 0.7   1  pab       pab       vdd}
    DP    {pfet_01v8_lvt  7.7 0.7   1  vdd       vdd       vdd}
    M45   {pfet_01v8      1   0.15  1  gp        pdb       vdd}
    MB27  {pfet_01v8      1   0.15  1  pbias_ab  pdb       vdd}
    MB34  {pfet_01v8      1   0.15  1  iab       pdb       vdd}
    MB31  {pfet_01v8      40  2     1  iab       iab       vdd}
    MB32  {pfet_01v8      40  2     1  nabref    iab       vdd}
    MB17  {pfet_01v8      43  2     1  nbias_ab  iab       vdd}
    M43   {pfet_01v8_lvt  10  0.35  1  gn        pbias_ab  gp}
    MB13  {pfet_01v8_lvt  10  0.35  1  pbias_ab  pbias_ab  pab}
    M40   {nfet_01v8_lvt  4   0.5   1  out       gn        vss}
    MB15  {nfet_01v8_lvt  4   0.5   1  nab       nab       vss}
    DN    {nfet_01v8_lvt  4   0.5   1  vss       vss       vss}
    M44   {nfet_01v8_lvt  4   0.5   1  gp        nbias_ab  gn}
    MB16  {nfet_01v8_lvt  4   0.5   1  nbias_ab  nbias_ab  nab}
    MB33  {nfet_01v8      10  2     1  nabref    nabref    vss}
    MB14  {nfet_01v8      10  2     1  pbias_ab  nabref    vss}
    M46   {nfet_01v8      1   0.15  1  gn        pd        vss}
    MB23  {nfet_01v8      1   0.15  1  nbias_ab  pd        vss}
}

# Miller and crossing capacitors, bottom to top: side, top plate, bottom plate
set cap_column {
    CM2  27     gn  mill
    CM1  18.35  gp  mill
    CC   22     gp  gn
}

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------

set unit_gap     0.6     ;# diffusion to diffusion between units
set group_gap    3.0     ;# before a unit group after "-"
set tap_gap      1.4     ;# diffusion to diffusion across a column of well taps
set track_width  0.4
set track_pitch  1.0
set track_clear  1.0     ;# diffusion or gate contact to the first track
set ring_margin  1.5     ;# tracks and devices to the guard ring centre
set ring_gap     4.0     ;# between guard rings
set row_gap      1.0     ;# between the tracks of two rows in one ring
set bus_pitch    1.2
set bus_width    0.4
set block_gap    3.0     ;# bus to the capacitor column

set plate_gap    2.0     ;# between bottom plates of other nets
set mill_gap     1.3     ;# between the two plates on mill, bridged in metal 3 (capm.2b)
set strap_width  1.0     ;# top plate straps in metal 4
set res_width    1.0
set res_length   4.0
set res_end      3.08    ;# resistor centre to its end contacts
set res_reach    4.16    ;# resistor centre to the outer edge of its end contacts

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# grid, rect, hstrap, vstrap, via, kind, tap_types, iota, add_track, unit_cell,
# guard_ring, place_row, reach, pin and the gate-contact offsets
source layout/draw.tcl

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# metal 1 to metal 4, each on its minimum area
proc rise {x y} {
    via via1 $x $y
    via via2 $x $y
    via m3 $x $y 0.5 0.5
    via via3 $x $y
}

# kit MIM cell, from its origin
proc plate_half_w {side} { return [expr {$side / 2.0 + 0.93}] }
proc plate_half_h {side} { return [expr {$side / 2.0 + 0.2}] }
proc top_left {side}     { return [expr {-$side / 2.0 - 0.73}] }

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# The kit's generator leaves the box in the cell it drew, so every cell is
# made before the top cell is opened.
foreach name [array names device] { unit_cell $name }
foreach {name side top bottom} $cap_column {
    set cap($name) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
}
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
                  w $res_width l $res_length guard 0]

load dorail_classab
box values 0 0 0 0
snap internal

set x_left 0.0
set ring_left [expr {$x_left - $ring_margin}]

# output NMOS and the lower half of the control in one substrate ring on vss
set nmos_low 0.0
set extent [place_row $output_n_row $x_left [expr {$nmos_low + $ring_margin}] row]
set right_edge [lindex $extent 2]
set extent [place_row $control_n_row $x_left [expr {[lindex $extent 3] + $row_gap}] row]
set right_edge [expr {max($right_edge, [lindex $extent 2])}]
set nmos_high [expr {[lindex $extent 3] + $ring_margin}]

# M43 in a well on gp beside its copy MB13 in a well on pab, between the
# output devices
set control_low [expr {$nmos_high + $ring_gap}]
set extent [place_row $control_p_row $x_left [expr {$control_low + $ring_margin}]]
set control_high [expr {[lindex $extent 3] + $ring_margin}]
set split_left  [lindex $wells 0]
set split_right [expr {$split_left + $ring_gap}]
set control_right [expr {[lindex $extent 2] - $unit_gap + $ring_margin}]

# output PMOS with its switches, and the reference mirror above, in a well on vdd
set pmos_low [expr {$control_high + $ring_gap}]
set extent [place_row $output_p_row $x_left [expr {$pmos_low + $ring_margin}] row]
set right_edge [expr {max($right_edge, [lindex $extent 2])}]
set extent [place_row $mirror_p_row $x_left [expr {[lindex $extent 3] + $row_gap}] column]
set right_edge [expr {max($right_edge, [lindex $extent 2])}]
set pmos_high [expr {[lindex $extent 3] + $ring_margin}]

set ring_right [expr {$right_edge + $ring_margin}]
guard_ring n $ring_left    $nmos_low    $ring_right    $nmos_high
guard_ring p $ring_left    $control_low $split_left    $control_high
guard_ring p $split_right  $control_low $control_right $control_high
guard_ring p $ring_left    $pmos_low    $ring_right    $pmos_high

# each ring meets its net's track on its left side
foreach {net x low high} [list vss $ring_left $nmos_low $nmos_high \
                               gp  $ring_left $control_low $control_high \
                               pab $split_right $control_low $control_high \
                               vdd $ring_left $pmos_low $pmos_high] {
    foreach y [dict get $tracks $net] {
        if {$y > $low && $y < $high} { via via1 $x $y 0.26 $track_width }
    }
}

# ------------------------------------------------------------------------------
# Bus
# ------------------------------------------------------------------------------
# One metal 3 line per net right of the rings. Every track runs from the left
# side of its ring to its net's line. gn, gp and out come last, next to the
# capacitors, to keep their straps short.

set bus_nets {vdd vss iab pd pdb nabref pab nab pbias_ab nbias_ab out gn gp}
set bus_left [expr {$ring_right + 2.0}]
foreach net $bus_nets index [iota [llength $bus_nets]] {
    set bus_x($net) [expr {$bus_left + $index * $bus_pitch}]
}
set bus_right [expr {$bus_left + ([llength $bus_nets] - 1) * $bus_pitch}]

foreach net $bus_nets {
    foreach y [dict get $tracks $net] {
        hstrap m2 $ring_left [expr {$bus_x($net) + $bus_width / 2.0}] $y $track_width
        via via2 $bus_x($net) $y
        reach $net $y
    }
}

# ------------------------------------------------------------------------------
# Nulling resistor
# ------------------------------------------------------------------------------
# RZ stands in its own substrate ring under CM2. Its top end rises in metal 3
# into the plates on mill, its bottom end and its ring reach their bus lines
# in metal 4 over the other lines.

foreach {name side top bottom} $cap_column { set cap_side($name) $side }
set column_right [expr {$bus_right + $block_gap + 2 * [plate_half_w $cap_side(CM2)]}]
set res_x [expr {$column_right - [plate_half_w $cap_side(CM1)]}]
set res_y [expr {$res_reach + $ring_margin}]
place $resistor $res_x $res_y

set res_ring_left [expr {$res_x - $res_width / 2.0 - $ring_margin - 0.5}]
set res_ring_top  [expr {$res_y + $res_reach + $ring_margin}]
guard_ring n $res_ring_left 0.0 [expr {2 * $res_x - $res_ring_left}] $res_ring_top

set mill_y [expr {$res_y + $res_end}]
via via1 $res_x $mill_y
via via2 $res_x $mill_y

set out_y [expr {$res_y - $res_end}]
rise $res_x $out_y
hstrap m4 [expr {$bus_x(out) - 0.2}] $res_x $out_y 0.4
via via3 $bus_x(out) $out_y
reach out $out_y

rise $res_ring_left $res_y
hstrap m4 [expr {$bus_x(vss) - 0.2}] $res_ring_left $res_y 0.4
via via3 $bus_x(vss) $res_y
reach vss $res_y

# ------------------------------------------------------------------------------
# Capacitor column
# ------------------------------------------------------------------------------
# The plates align on the right, where each bottom plate has its own strip of
# metal 4. CM1 sits on CM2 so that metal 3 joins their bottom plates on mill.
# Top plates take a metal 4 strap from their bus line at their centre; CC's
# bottom plate leaves upwards in metal 3 and crosses to gn in metal 4.

set y [expr {$res_ring_top + $plate_gap}]
set previous ""
foreach {name side top bottom} $cap_column {
    if {$previous ne ""} {
        set y [expr {$y + ($previous eq "mill" && $bottom eq "mill" ? $mill_gap : $plate_gap)}]
    }
    set cx [expr {$column_right - [plate_half_w $side]}]
    set cy [expr {$y + [plate_half_h $side]}]
    place $cap($name) $cx $cy

    hstrap m4 [expr {$bus_x($top) - 0.2}] [expr {$cx + [top_left $side] + 1.0}] $cy $strap_width
    via via3 $bus_x($top) $cy
    reach $top $cy

    if {$previous eq "mill" && $bottom eq "mill"} {
        rect m3 [expr {$column_right - 2 * [plate_half_w $side]}] [expr {$y - $mill_gap}] $column_right $y
        set mill_label [list [expr {$column_right - 1.0}] [expr {$y - $mill_gap / 2.0}]]
    }
    set y [expr {$cy + [plate_half_h $side]}]
    set previous $bottom
    set last_cx $cx
    set last_side $side
}

# CM2's bottom plate down to RZ
vstrap m3 $res_x $mill_y [expr {$res_ring_top + $plate_gap + 0.1}] 0.5

# CC's bottom plate up and across to gn
set stub_x [expr {$last_cx + [plate_half_w $last_side] - 1.03}]
set stub_y [expr {$y + 1.0}]
vstrap m3 $stub_x [expr {$y - 0.1}] [expr {$stub_y + 0.25}] 0.5
via via3 $stub_x $stub_y
hstrap m4 [expr {$bus_x(gn) - 0.2}] [expr {$stub_x + 0.2}] $stub_y 0.4
via via3 $bus_x(gn) $stub_y
reach gn $stub_y

# ------------------------------------------------------------------------------
# Bus lines and ports
# ------------------------------------------------------------------------------

# The inner nets are labelled too, so that benches can probe them in a
# layout that does not match.
set ports {vdd vss gp gn out iab pd pdb}

foreach net $bus_nets {
    vstrap m3 $bus_x($net) [expr {$bus_low($net) - 1.2}] [expr {$bus_high($net) + 0.2}] $bus_width
    pin $net m3 $bus_x($net) [expr {$bus_low($net) - 0.8}]
}
pin mill m3 {*}$mill_label

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "dorail_classab: [box width] x [box height] internal units"
file mkdir build/layout
gds write build/layout/dorail_classab.gds
quit -noprompt
