# ==============================================================================
# dorail_summing.tcl  layout of the summing stage
# ==============================================================================

# ------------------------------------------------------------------------------
# Unit table
# ------------------------------------------------------------------------------
# Rows read left to right, and "-" leaves a gap. Each mirror half is split into
# units of two fingers, and the ABBA groups give both halves one centroid in
# the middle of the row. The cascodes sit in the row next to the mirror they
# serve, and the devices on gp and gn end their rows at the bus side. M41 is
# placed apart from the top cascodes, because its 40 um fingers would lift
# their gate track far above their gates in a shared row.

set top_row         {DP M31 M32 M32 M31 M31 M32 M32 M31 M31 M32 M32 M31 M31 M32 M32 M31 DP}
set top_casc_row    {M33 M34}
set top_source_row  {M41}
set bottom_row      {DN M35 M36 M36 M35 M35 M36 M36 M35 M35 M36 M36 M35 DN}
set bottom_casc_row {M42 - M37 M38}
set sink_row        {M42C}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One unit is one kit device cell. w is the finger width and nf the fingers of
# a unit, so the schematic's W is w * nf * units. Nets are drain, gate, source.
# Every multi-finger device puts its even columns on the source, so the
# mirror nodes ptop and nbot see the fewer drain columns.

array set device {
    M31   {pfet_01v8  12      0.5  2   nfold_p  ptop        vdd}
    M32   {pfet_01v8  12      0.5  2   nfold_m  ptop        vdd}
    DP    {pfet_01v8  12      0.5  2   vdd      vdd         vdd}
    M33   {pfet_01v8  10      0.5  8   ptop     pbias_casc  nfold_p}
    M34   {pfet_01v8  10      0.5  8   gp       pbias_casc  nfold_m}
    M41   {pfet_01v8  40      2    4   nbot     pbias_fcs   vdd}
    M35   {nfet_01v8  11.335  0.7  2   pfold_p  nbot        vss}
    M36   {nfet_01v8  11.335  0.7  2   pfold_m  nbot        vss}
    DN    {nfet_01v8  11.335  0.7  2   vss      vss         vss}
    M37   {nfet_01v8  5       0.5  12  nbot     nbias_casc  pfold_p}
    M38   {nfet_01v8  5       0.5  12  gn       nbias_casc  pfold_m}
    M42   {nfet_01v8  10      2    8   fcs_n    nbias_fcs   vss}
    M42C  {nfet_01v8  10      0.5  48  ptop     nbias_casc  fcs_n}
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
set bus_gap      2.0     ;# ring to the first bus line
set bus_pitch    1.2
set bus_width    0.4
set strap_cover  +10     ;# metal 1 over the lowest contacts of each source and drain stripe

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# grid, rect, hstrap, vstrap, via, kind, tap_types, iota, add_track, unit_cell,
# guard_ring, place_row, reach, pin and the gate-contact offsets
source layout/draw.tcl

# width of a row as place_row draws it
proc row_width {units taps} {
    global device unit_gap group_gap tap_gap
    set width 0.0
    foreach name $units {
        if {$name eq "-"} { set width [expr {$width + $group_gap}]; continue }
        lassign $device($name) type w l nf
        set width [expr {$width + $nf * ($l + 0.29) + 0.29 + ($taps eq "column" ? $tap_gap : $unit_gap)}]
    }
    return $width
}

# height of a row as place_row draws it, tracks included
proc row_height {units} {
    global device track_pitch track_clear pad_high
    set sd_nets {}
    set gate_nets {}
    set top 0.0
    foreach name $units {
        if {$name eq "-"} continue
        lassign $device($name) type w l nf drain gate source
        foreach net [list $source $drain] {
            if {$net ni $sd_nets} { lappend sd_nets $net }
        }
        if {$gate ni $gate_nets} { lappend gate_nets $gate }
        set top [expr {max($top, $w + $pad_high([kind $type]))}]
    }
    return [expr {2 * $track_clear + ([llength $sd_nets] + [llength $gate_nets]) * $track_pitch + $top}]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# The kit's generator leaves the box in the cell it drew, so every cell is
# made before the top cell is opened. Metal 1 covers only the lowest contacts
# of each source and drain stripe, where the column strap lands, and li
# carries the few microamps of each finger. The stripes then couple less, and
# the fold nodes, which set the phase margin, lose about a quarter of their
# wiring capacitance.
foreach name [array names device] {
    lassign $device($name) type w l nf
    dict set cells $name [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf $nf guard 0 topc 1 botc 0 viasrc $strap_cover viadrn $strap_cover]
}

load dorail_summing
box values 0 0 0 0
snap internal

# NMOS rows in one substrate ring on vss, the bottom mirror lowest and the
# floating source's cascode next to the PMOS well that holds ptop
set x_left 0.0
set ring_bottom 0.0
set right_edge $x_left
set y [expr {$ring_bottom + $ring_margin}]
foreach row [list $bottom_row $bottom_casc_row $sink_row] {
    set extent [place_row $row $x_left $y row]
    set right_edge [expr {max($right_edge, [lindex $extent 2])}]
    set y [expr {[lindex $extent 3] + $row_gap}]
}
set nmos_top [expr {$y - $row_gap + $ring_margin}]

# PMOS rows in one well on vdd, the top mirror highest. M41 stands at the
# left under the mirror, and the cascodes end at the right edge of the NMOS
# rows, close under the mirror, with their gate track one pitch below that of
# M41, which passes over them to the bus.
set pmos_low [expr {$nmos_top + $ring_gap}]
set extent [place_row $top_source_row $x_left [expr {$pmos_low + $ring_margin}] column]
set source_high [lindex $extent 3]
set x [expr {$right_edge - [row_width $top_casc_row row]}]
set y [expr {$source_high - $track_pitch - [row_height $top_casc_row]}]
place_row $top_casc_row $x $y row
set y [expr {$source_high + $row_gap}]
set extent [place_row $top_row $x_left $y row]
set right_edge [expr {max($right_edge, [lindex $extent 2])}]
set pmos_high [expr {[lindex $extent 3] + $ring_margin}]

set ring_left  [expr {$x_left - $ring_margin}]
set ring_right [expr {$right_edge + $ring_margin}]
guard_ring n $ring_left $ring_bottom $ring_right $nmos_top
guard_ring p $ring_left $pmos_low    $ring_right $pmos_high

# each ring meets its net's track on the left side
foreach {net low high} [list vss $ring_bottom $nmos_top vdd $pmos_low $pmos_high] {
    foreach y [dict get $tracks $net] {
        if {$y > $low && $y < $high} {
            via via1 $ring_left $y 0.26 $track_width
            dict set track_start $net,$y [expr {$ring_left - 0.2}]
        }
    }
}

# ------------------------------------------------------------------------------
# Bus
# ------------------------------------------------------------------------------
# One metal 3 line per net right of the rings, gp and gn nearest. Every track
# runs from its first via to its net's line.

set bus_nets {gp gn ptop nbot fcs_n nfold_p nfold_m pfold_p pfold_m
              pbias_casc nbias_casc pbias_fcs nbias_fcs vdd vss}
set bus_left [expr {$ring_right + $bus_gap}]
foreach net $bus_nets index [iota [llength $bus_nets]] {
    set bus_x($net) [expr {$bus_left + $index * $bus_pitch}]
}

foreach net $bus_nets {
    foreach y [dict get $tracks $net] {
        hstrap m2 [dict get $track_start $net,$y] [expr {$bus_x($net) + $bus_width / 2.0}] $y $track_width
        via via2 $bus_x($net) $y
        reach $net $y
    }
}

# ------------------------------------------------------------------------------
# Bus lines and ports
# ------------------------------------------------------------------------------

# ptop, nbot and fcs_n are labelled too, for the benches' probes.
set ports {vdd vss nfold_p nfold_m pfold_p pfold_m gp gn pbias_casc nbias_casc pbias_fcs nbias_fcs}
foreach net $bus_nets {
    vstrap m3 $bus_x($net) [expr {$bus_low($net) - 1.2}] [expr {$bus_high($net) + 0.2}] $bus_width
    pin $net m3 $bus_x($net) [expr {$bus_low($net) - 0.8}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "dorail_summing: [box width] x [box height] internal units"
file mkdir build/layout
gds write build/layout/dorail_summing.gds
quit -noprompt
