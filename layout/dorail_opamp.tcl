# ==============================================================================
# dorail_opamp.tcl  op-amp cell over the four leaf layouts
# ==============================================================================

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------
# The leaves come in read-only from the GDS that their own scripts wrote, so
# Magic writes them back unchanged.
# Magic warns that kit cells such as sky130_fd_pr__nfet_01v8_P23XDU already
# exist when a second file holds them. The generator names a device cell
# after its parameters, and cells of one name were found the same in every
# leaf, so the first copy serves.

set leaves {dorail_bias dorail_input dorail_summing dorail_classab}

# channels between neighbours, for the vertical legs of the nets that cross
set gap(dorail_input)   0.6
set gap(dorail_summing) 3.0
set gap(dorail_classab) 3.0

# The summing stage is mirrored so that its fold inputs face the input stage.
set mirrored(dorail_summing) 1

gds readonly true
foreach leaf $leaves { gds read build/layout/$leaf.gds }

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
    set width [lindex [extent $leaf] 0]
    if {[info exists mirrored($leaf)]} {
        set origin($leaf) [list [expr {$x + $x1 + $width}] [expr {-$y1}]]
    } else {
        set origin($leaf) [list [expr {$x - $x1}] [expr {-$y1}]]
    }
    set left($leaf) $x
    set x [expr {$x + $width}]
}
set right_edge $x

load dorail_opamp
box values 0 0 0 0
snap internal
foreach leaf $leaves { place_cell $leaf }

# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------
# Vertical legs are metal 3 and horizontal legs metal 4, as wire in
# layout/draw.tcl draws them.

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
# The fold nets leave the input stage below its zener capacitor and run
# straight across to the summing stage's fold columns, which the N fold nets
# climb inside the summing stage.

join_ports   {dorail_input nfold_p} {dorail_summing nfold_p} 25.19
join_ports   {dorail_input nfold_m} {dorail_summing nfold_m} 26.39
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
# Each leaf's line meets its rail through a column of metal 3 to 4 vias. The
# rails stop 2 um past the class-AB stage's columns, because over its Miller
# capacitors they would add some 20 fF to gn and 10 fF to gp. A narrow link
# carries vdd on to the right edge for the filter's network, along the rail's
# top edge and clear of the capacitor CC and its straps.

set rail(vss) {13.5 21.5 14.0 17.0}
set rail(vdd) {78.0 86.0 79.0 84.0}
set rail_end 2.0

foreach net {vss vdd} {
    lassign $rail($net) low high stack_low stack_high
    rect m5 0 $low [expr {[x_of dorail_classab $net] + $rail_end}] $high
    foreach leaf $leaves {
        set x [x_of $leaf $net]
        rect via3 [expr {$x - 0.2}] $stack_low [expr {$x + 0.2}] $stack_high
        rect via4 [expr {$x - 0.8}] $stack_low [expr {$x + 0.8}] $stack_high
    }
}
lassign $rail(vdd) low high
rect m5 [x_of dorail_classab vdd] [expr {$high - 1.1}] $right_edge [expr {$high + 0.5}]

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
