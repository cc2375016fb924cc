# ==============================================================================
# dorail_input.tcl  layout of the rail-to-rail input stage
# ==============================================================================

# ------------------------------------------------------------------------------
# Unit table
# ------------------------------------------------------------------------------
# Rows read left to right, and "-" leaves a gap. A trailing * turns a unit's
# source to the right, so the right half of each pair row mirrors the left
# half. Each tail array keeps 16 units, and I_r/S is the count of M24 over that
# of M5 (M23 and M6 in the sink), so the spares take up any change of count.

set source_row {M26 M5 M5 M24 M5 M5 M5 M8 M5 M5 M5 M5 M24 M5 M5 M26 - M25}
set sink_row   {M27 M6 M6 M23 M6 M6 M6 M7 M6 M6 M6 M6 M23 M6 M6 M27 - M21 M20 M28}

set npair_half {M22 M1 M2 M15 M22 M1 M2 M15 M15 M2 M1 M22}
set ppair_half {M3 M4 M16 M4 M3 M16 M3 M4 M16 M4 M3 M16 M3 M4 M16 M4 M3 M16 M3 M4 M16}

proc mirrored {dummy half} {
    set row [list $dummy {*}$half]
    foreach unit [lreverse $half] { lappend row ${unit}* }
    lappend row ${dummy}*
    return $row
}
set npair_row [mirrored DN $npair_half]
set ppair_row [mirrored DP $ppair_half]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One unit is one kit device cell. w is the finger width and nf the fingers of
# a unit, so the schematic's W is w * nf * units. Nets are drain, gate, source.

array set device {
    M1   {nfet_01v8_lvt  3.5  2.1  1  nfold_m     inp         ntail}
    M2   {nfet_01v8_lvt  3.5  2.1  1  nfold_p     inn         ntail}
    M22  {nfet_01v8_lvt  3.5  2.1  1  zref        zref        ntail}
    M15  {nfet_01v8_lvt  3.5  2.1  1  zout        zref        ntail}
    DN   {nfet_01v8_lvt  3.5  2.1  1  ntail       ntail       ntail}
    M3   {pfet_01v8_lvt  10   1    1  pfold_m     inp         ptail}
    M4   {pfet_01v8_lvt  10   1    1  pfold_p     inn         ptail}
    M16  {pfet_01v8_lvt  10   1    1  zout        zref        ptail}
    DP   {pfet_01v8_lvt  10   1    1  ptail       ptail       ptail}
    M5   {pfet_01v8      40   2    1  ptail       pbias_tail  vdd}
    M24  {pfet_01v8      40   2    1  zref        pbias_tail  vdd}
    M8   {pfet_01v8      40   2    1  zstab       pbias_tail  vdd}
    M26  {pfet_01v8      40   2    1  vdd         vdd         vdd}
    M25  {pfet_01v8      2    0.5  1  ntail       zgate       zstab}
    M6   {nfet_01v8      10   2    1  ntail       nbias_tail  vss}
    M23  {nfet_01v8      10   2    1  ntail       nbias_tail  vss}
    M7   {nfet_01v8      10   2    1  ntail       nbias_tail  vss}
    M27  {nfet_01v8      10   2    1  vss         vss         vss}
    M21  {nfet_01v8      5    0.5  16 ptail       zgate       ntail}
    M20  {nfet_01v8      1    0.5  1  zstab       zgate       ntail}
    M28  {nfet_01v8      1    0.15 1  zout        pd          ntail}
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
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 28 l 28]

load dorail_input
box values 0 0 0 0
snap internal

# NMOS rows in one substrate ring on vss
set x_left 0.0
set ring_bottom 0.0
set extent [place_row $sink_row $x_left [expr {$ring_bottom + $ring_margin}] row]
set extent [place_row $npair_row $x_left [expr {[lindex $extent 3] + $row_gap}] row]
set right_edge [lindex $extent 2]
set nmos_top [expr {[lindex $extent 3] + $ring_margin}]

# P pair and its replica in a well on ptail
set ppair_low [expr {$nmos_top + $ring_gap}]
set extent [place_row $ppair_row $x_left [expr {$ppair_low + $ring_margin}]]
set ppair_high [expr {[lindex $extent 3] + $ring_margin}]
set right_edge [expr {max($right_edge, [lindex $extent 2])}]

# tail source array in a well on vdd
set source_low [expr {$ppair_high + $ring_gap}]
set extent [place_row $source_row $x_left [expr {$source_low + $ring_margin}] column]
set source_high [expr {[lindex $extent 3] + $ring_margin}]
set right_edge [expr {max($right_edge, [lindex $extent 2])}]

set ring_left  [expr {$x_left - $ring_margin}]
set ring_right [expr {$right_edge + $ring_margin}]
guard_ring n $ring_left $ring_bottom $ring_right $nmos_top
guard_ring p $ring_left $ppair_low   $ring_right $ppair_high
guard_ring p $ring_left $source_low  $ring_right $source_high

# each ring meets its net's track on the left side
foreach {net low high} [list vss $ring_bottom $nmos_top ptail $ppair_low $ppair_high \
                             vdd $source_low $source_high] {
    foreach y [dict get $tracks $net] {
        if {$y > $low && $y < $high} { via via1 $ring_left $y 0.26 $track_width }
    }
}

# ------------------------------------------------------------------------------
# Bus
# ------------------------------------------------------------------------------
# One metal 3 line per net right of the rings. Every track runs from the left
# side of its ring to its net's line.

set bus_nets {vss vdd ntail ptail zout zref zstab zgate pd inp inn
              nfold_p nfold_m pfold_p pfold_m pbias_tail nbias_tail}
set bus_left [expr {$ring_right + 2.0}]
foreach net $bus_nets index [iota [llength $bus_nets]] {
    set bus_x($net) [expr {$bus_left + $index * $bus_pitch}]
}
set bus_right [expr {$bus_left + [llength $bus_nets] * $bus_pitch}]

foreach net $bus_nets {
    foreach y [dict get $tracks $net] {
        hstrap m2 $ring_left [expr {$bus_x($net) + $bus_width / 2.0}] $y $track_width
        via via2 $bus_x($net) $y
        reach $net $y
    }
}

# ------------------------------------------------------------------------------
# Zener capacitor
# ------------------------------------------------------------------------------
# Its bottom plate reaches vss through metal 2 in the free band between the
# NMOS ring and the P pair's well; its top plate reaches zout in metal 4.

set strap_y [expr {($nmos_top + $ppair_low) / 2.0}]
set cap_x [expr {$bus_right + 3.0 + 14.93}]
box values [grid $cap_x]um [grid $strap_y]um [grid $cap_x]um [grid $strap_y]um
getcell $cap child 0 0
set cap_left [expr {$cap_x - 14.93}]

hstrap m3 [expr {$cap_left - 1.5}] [expr {$cap_left + 0.5}] $strap_y 0.6
via via2 [expr {$cap_left - 1.1}] $strap_y
hstrap m2 $bus_x(vss) [expr {$cap_left - 0.8}] $strap_y $track_width
via via2 $bus_x(vss) $strap_y
reach vss $strap_y

set zout_y [expr {$strap_y + 8.0}]
hstrap m4 $bus_x(zout) [expr {$cap_left + 1.0}] $zout_y 1.0
via via3 $bus_x(zout) $zout_y
reach zout $zout_y

# ------------------------------------------------------------------------------
# Bus lines and ports
# ------------------------------------------------------------------------------

# The inner nets are labelled too, so that benches can probe them in a
# layout that does not match.
set ports {vdd vss inp inn nfold_p nfold_m pfold_p pfold_m pbias_tail nbias_tail zout zgate pd}
foreach net $bus_nets {
    vstrap m3 $bus_x($net) [expr {$bus_low($net) - 1.2}] [expr {$bus_high($net) + 0.2}] $bus_width
    pin $net m3 $bus_x($net) [expr {$bus_low($net) - 0.8}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "dorail_input: [box width] x [box height] internal units"
file mkdir build/layout
gds write build/layout/dorail_input.gds
quit -noprompt
