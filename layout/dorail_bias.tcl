# ==============================================================================
# dorail_bias.tcl  layout of the mirror bias network
# ==============================================================================

# ------------------------------------------------------------------------------
# Unit table
# ------------------------------------------------------------------------------
# Rows read left to right, and "-" leaves a gap. A trailing * turns a unit's
# source to the right. Every mirror device is a whole number of 10/2 NMOS or
# 40/2 PMOS units, so each ratio is a unit count. The nbias_tail array is
# symmetric about its centre, MB4 and MB8 share the middle, and dummies close
# both ends. MB3 straddles MB10, and MB5 and MB6 sit side by side because a
# 1:1 pair of single units has no common centroid.
#
# MB7 stands on both sides of its cascode MB7C, MB29 beside MB11 and MB28
# beside MB9. Each power-down switch is placed at the end of the group whose
# gate it pulls, and its drain lands on that row's track of the same net.

set nmirror_row {DN MB30 MB2 MB1 MB4 MB8* MB1* MB2* MB30* DN* - MB20 MB0}
set nstack_row  {MB7 MB7C MB7* - MB21 - MB29 MB11 MB22 - MB19}
set pmirror_row {MB24 - DP MB3 MB10 MB3* MB5 MB6* DP* - MB25}
set pstack_row  {MB28 MB9 MB26 - MB18}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One unit is one kit device cell. w is the finger width and nf the fingers of
# a unit, so the schematic's W is w * nf * units. Nets are drain, gate, source.

array set device {
    MB1   {nfet_01v8  10   2     1   nbias_tail  nbias_tail  vss}
    MB2   {nfet_01v8  10   2     1   pbias_tail  nbias_tail  vss}
    MB30  {nfet_01v8  10   2     1   iab         nbias_tail  vss}
    MB4   {nfet_01v8  10   2     1   pbias_fcs   nbias_tail  vss}
    MB8   {nfet_01v8  10   2     1   pbias_casc  nbias_tail  vss}
    DN    {nfet_01v8  10   2     1   vss         vss         vss}
    MB7   {nfet_01v8  10   2     1   nfrep       nbias_fcs   vss}
    MB7C  {nfet_01v8  10   0.5   12  nbias_fcs   nbias_casc  nfrep}
    MB11  {nfet_01v8  5    0.5   3   nbias_casc  nbias_casc  nbrep}
    MB29  {nfet_01v8  1.5  0.5   1   nbrep       nbias_casc  vss}
    MB0   {nfet_01v8  2    0.15  1   ibias       pdb         nbias_tail}
    MB19  {nfet_01v8  1    0.15  1   pdb         pd          vss}
    MB20  {nfet_01v8  1    0.15  1   nbias_tail  pd          vss}
    MB21  {nfet_01v8  1    0.15  1   nbias_fcs   pd          vss}
    MB22  {nfet_01v8  1    0.15  1   nbias_casc  pd          vss}
    MB3   {pfet_01v8  40   2     1   pbias_tail  pbias_tail  vdd}
    MB10  {pfet_01v8  40   2     1   nbias_casc  pbias_tail  vdd}
    MB5   {pfet_01v8  40   2     1   pbias_fcs   pbias_fcs   vdd}
    MB6   {pfet_01v8  40   2     1   nbias_fcs   pbias_fcs   vdd}
    DP    {pfet_01v8  40   2     1   vdd         vdd         vdd}
    MB28  {pfet_01v8  3.2  0.75  1   ptrep       pbias_casc  vdd}
    MB9   {pfet_01v8  10   0.5   2   pbias_casc  pbias_casc  ptrep}
    MB18  {pfet_01v8  2    0.15  1   pdb         pd          vdd}
    MB24  {pfet_01v8  1    0.15  1   pbias_tail  pdb         vdd}
    MB25  {pfet_01v8  1    0.15  1   pbias_fcs   pdb         vdd}
    MB26  {pfet_01v8  1    0.15  1   pbias_casc  pdb         vdd}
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

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# grid, rect, hstrap, vstrap, via, kind, tap_types, iota, add_track, unit_cell,
# guard_ring, place_row, reach, pin and the gate-contact offsets
source layout/draw.tcl

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# The kit's generator leaves the box in the cell it drew, so every cell is
# made before the top cell is opened.
foreach name [array names device] { unit_cell $name }

load dorail_bias
box values 0 0 0 0
snap internal

# NMOS mirror and stacks in one substrate ring on vss
set x_left 0.0
set ring_bottom 0.0
set extent [place_row $nmirror_row $x_left [expr {$ring_bottom + $ring_margin}] row]
set right_edge [lindex $extent 2]
set extent [place_row $nstack_row $x_left [expr {[lindex $extent 3] + $row_gap}] row]
set right_edge [expr {max($right_edge, [lindex $extent 2])}]
set nmos_top [expr {[lindex $extent 3] + $ring_margin}]

# PMOS mirror and stack in one well on vdd
set pmos_low [expr {$nmos_top + $ring_gap}]
set extent [place_row $pstack_row $x_left [expr {$pmos_low + $ring_margin}]]
set right_edge [expr {max($right_edge, [lindex $extent 2])}]
set extent [place_row $pmirror_row $x_left [expr {[lindex $extent 3] + $row_gap}] column]
set right_edge [expr {max($right_edge, [lindex $extent 2])}]
set pmos_high [expr {[lindex $extent 3] + $ring_margin}]

set ring_left  [expr {$x_left - $ring_margin}]
set ring_right [expr {$right_edge + $ring_margin}]
guard_ring n $ring_left $ring_bottom $ring_right $nmos_top
guard_ring p $ring_left $pmos_low    $ring_right $pmos_high

# each ring meets its net's track on the left side
foreach {net low high} [list vss $ring_bottom $nmos_top vdd $pmos_low $pmos_high] {
    foreach y [dict get $tracks $net] {
        if {$y > $low && $y < $high} { via via1 $ring_left $y 0.26 $track_width }
    }
}

# ------------------------------------------------------------------------------
# Bus
# ------------------------------------------------------------------------------
# One metal 3 line per net right of the rings. Every track runs from the left
# side of its ring to its net's line.

set bus_nets {vss vdd pd pdb ibias iab nbias_tail pbias_tail pbias_fcs nbias_fcs
              pbias_casc nbias_casc nfrep nbrep ptrep}
set bus_left [expr {$ring_right + 2.0}]
foreach net $bus_nets index [iota [llength $bus_nets]] {
    set bus_x($net) [expr {$bus_left + $index * $bus_pitch}]
}

foreach net $bus_nets {
    foreach y [dict get $tracks $net] {
        hstrap m2 $ring_left [expr {$bus_x($net) + $bus_width / 2.0}] $y $track_width
        via via2 $bus_x($net) $y
        reach $net $y
    }
}

# ------------------------------------------------------------------------------
# Bus lines and ports
# ------------------------------------------------------------------------------

# The replica nodes are labelled too, so that benches can probe them in a
# layout that does not match.
set ports {vdd vss ibias pd pdb pbias_tail nbias_tail pbias_casc nbias_casc
           pbias_fcs nbias_fcs iab}
foreach net $bus_nets {
    vstrap m3 $bus_x($net) [expr {$bus_low($net) - 1.2}] [expr {$bus_high($net) + 0.2}] $bus_width
    pin $net m3 $bus_x($net) [expr {$bus_low($net) - 0.8}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "dorail_bias: [box width] x [box height] internal units"
file mkdir build/layout
gds write build/layout/dorail_bias.gds
quit -noprompt
