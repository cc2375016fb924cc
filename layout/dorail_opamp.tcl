# ==============================================================================
# dorail_opamp.tcl  op-amp cell over the four leaf layouts
# ==============================================================================

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------
# The leaves come in read-only from the GDS that their own scripts wrote, so
# Magic writes them back unchanged.

set leaves {dorail_bias dorail_input dorail_summing dorail_classab}

# channels between neighbours, for the vertical legs of the nets that cross
set gap(dorail_input)   0.6
set gap(dorail_summing) 3.0
set gap(dorail_classab) 3.0

gds readonly true
foreach leaf $leaves { gds read build/layout/$leaf.gds }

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

read_labels dorail_bias    {vdd vss ibias pd pdb pbias_tail nbias_tail pbias_casc nbias_casc
                            pbias_fcs nbias_fcs iab}
read_labels dorail_input   {vdd vss inp inn nfold_p nfold_m pfold_p pfold_m pbias_tail
                            nbias_tail zout zgate pd}
read_labels dorail_summing {vdd vss nfold_p nfold_m pfold_p pfold_m gp gn pbias_casc
                            nbias_casc pbias_fcs nbias_fcs}
read_labels dorail_classab {vdd vss gp gn out iab pd pdb}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# One row, bottoms on y = 0, in signal order: bias, input, summing, class-AB.

set x 0.0
foreach leaf $leaves {
    if {[info exists gap($leaf)]} { set x [expr {$x + $gap($leaf)}] }
    lassign [corner $leaf] x1 y1
    set origin($leaf) [list [expr {$x - $x1}] [expr {-$y1}]]
    set left($leaf) $x
    set x [expr {$x + [lindex [extent $leaf] 0]}]
}
set right_edge $x
set top_edge 0.0
foreach leaf $leaves {
    set top_edge [expr {max($top_edge, [lindex [extent $leaf] 1])}]
}

load dorail_opamp
box values 0 0 0 0
snap internal
foreach leaf $leaves {
    lassign $origin($leaf) ox oy
    box values [grid $ox]um [grid $oy]um [grid $ox]um [grid $oy]um
    getcell $leaf child 0 0
}

# a leaf's port in the row
proc at {leaf net} {
    global label origin
    lassign $origin($leaf) ox oy
    lassign $label($leaf,$net) lx ly
    return [list [expr {$ox + $lx}] [expr {$oy + $ly}]]
}
proc x_of {leaf net} { return [lindex [at $leaf $net] 0] }
proc y_of {leaf net} { return [lindex [at $leaf $net] 1] }

# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------
# A wire runs through its points. Vertical legs are metal 3, so a leg that
# starts on a port extends that port's bus line within its own column;
# horizontal legs are metal 4. A via joins the legs at every corner.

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
    # a via wherever a horizontal leg starts or ends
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

# straight from one port to another at height y, each port's bus line
# extended to y
proc join_ports {from to y} {
    lassign [at {*}$from] x1 y1
    lassign [at {*}$to] x2 y2
    wire [list $x1 $y1 $x1 $y $x2 $y $x2 $y2]
}

# through a vertical leg in the channel left of a leaf
proc join_through {from to channel_leaf offset y_from y_to} {
    global left
    set x [expr {$left($channel_leaf) - $offset}]
    lassign [at {*}$from] x1 y1
    lassign [at {*}$to] x2 y2
    wire [list $x1 $y1 $x1 $y_from $x $y_from $x $y_to $x2 $y_to $x2 $y2]
}

# ------------------------------------------------------------------------------
# Fold nets
# ------------------------------------------------------------------------------
# The N fold nets leave the input stage under its zener capacitor and climb
# in the channel to the summing stage's inputs; the P fold nets drop below the
# capacitor and run straight across. Each channel leg is 2 um from the other
# to keep the pair's coupling down.

join_through {dorail_input nfold_p} {dorail_summing nfold_p} dorail_summing 2.2 25.19 96.0
join_through {dorail_input nfold_m} {dorail_summing nfold_m} dorail_summing 0.8 26.39 94.0
join_ports   {dorail_input pfold_p} {dorail_summing pfold_p} 23.9
join_ports   {dorail_input pfold_m} {dorail_summing pfold_m} 22.7

# ------------------------------------------------------------------------------
# Output stage drive
# ------------------------------------------------------------------------------
# gn meets the class-AB stage below its Miller capacitors' straps and gp above
# them.

join_ports {dorail_summing gp} {dorail_classab gp} 88.0
join_ports {dorail_summing gn} {dorail_classab gn} 12.0

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------
# Bias lines cross the input stage above or below its capacitor, whose plate
# is metal 4.

join_ports   {dorail_bias pbias_tail} {dorail_input pbias_tail}     121.35
join_ports   {dorail_bias nbias_tail} {dorail_input nbias_tail}     19.59
join_ports   {dorail_bias pd}         {dorail_input pd}             22.09
join_ports   {dorail_bias pbias_casc} {dorail_summing pbias_casc}   108.14
join_ports   {dorail_bias pbias_fcs}  {dorail_summing pbias_fcs}    109.14
join_ports   {dorail_bias nbias_casc} {dorail_summing nbias_casc}   57.2
join_ports   {dorail_bias nbias_fcs}  {dorail_summing nbias_fcs}    58.4
join_ports   {dorail_bias pdb}        {dorail_classab pdb}          89.85
join_through {dorail_bias pd}         {dorail_classab pd}   dorail_classab 2.0 60.0 33.98
join_through {dorail_bias iab}        {dorail_classab iab}  dorail_classab 1.0 6.8  95.0

# zener loop closed: the inverter output drives the shunt's gate
join_ports {dorail_input zout} {dorail_input zgate} 23.49

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------
# Metal 5 over the row, at heights where every leaf's supply bus line runs.
# Each leaf's line meets its rail through a column of metal 3 to 4 vias.

set rail(vss) {13.5 21.5 14.0 17.0}
set rail(vdd) {78.0 86.0 79.0 84.0}

foreach net {vss vdd} {
    lassign $rail($net) low high stack_low stack_high
    rect m5 0 $low $right_edge $high
    foreach leaf $leaves {
        set x [x_of $leaf $net]
        rect via3 [expr {$x - 0.2}] $stack_low [expr {$x + 0.2}] $stack_high
        rect via4 [expr {$x - 0.8}] $stack_low [expr {$x + 0.8}] $stack_high
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Signal ports come down their bus lines to the row's bottom edge, where the
# filter's network joins them; the rails end on the left edge.

set ports {vdd vss inp inn out ibias pd}

foreach {net leaf} {inp dorail_input inn dorail_input out dorail_classab
                    ibias dorail_bias pd dorail_bias} {
    lassign [at $leaf $net] x y
    wire [list $x $y $x 0.2]
    pin $net m3 $x 0.2
}
foreach net {vss vdd} {
    lassign $rail($net) low high
    pin $net m5 0.8 [expr {($low + $high) / 2.0}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "dorail_opamp: [box width] x [box height] internal units"
file mkdir build/layout
gds write build/layout/dorail_opamp.gds
quit -noprompt
