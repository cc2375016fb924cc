# ==============================================================================
# dorail.tcl  filter macro over the op-amp and the network
# ==============================================================================

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
# Both come in read-only from the GDS that their own scripts wrote, so Magic
# writes them back unchanged.
# Magic warns that kit cells such as sky130_fd_pr__nfet_01v8_P23XDU already
# exist when a second file holds them. The generator names a device cell
# after its parameters, and cells of one name were found the same in every
# leaf, so the first copy serves.

gds readonly true
gds read build/layout/dorail_opamp.gds
gds read build/layout/dorail_network.gds

read_labels dorail_opamp   {vdd vss inp inn out ibias pd}
read_labels dorail_network {vdd vss in inp out trim0 trim1 trim2 trim3 trim4}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# The network sits right-aligned under the op-amp, with its inp line under the
# op-amp's input pins. The band between them carries the tracks that join the
# two cells and lead to the pins.

set band 5.0

lassign [extent dorail_opamp]   opamp_width -
lassign [extent dorail_network] network_width network_height
lassign [corner dorail_opamp]   opamp_x1 opamp_y1
lassign [corner dorail_network] network_x1 network_y1

set origin(dorail_network) [list [expr {$opamp_width - $network_width - $network_x1}] [expr {-$network_y1}]]
set band_low $network_height
set origin(dorail_opamp) [list [expr {-$opamp_x1}] [expr {$band_low + $band - $opamp_y1}]]

# band tracks from the network's top
set in_y    [expr {$band_low + 1.0}]
set out_y   [expr {$band_low + 2.2}]
set stack_y [expr {$band_low + 3.6}]

load dorail
box values 0 0 0 0
snap internal
foreach cell {dorail_opamp dorail_network} { place_cell $cell }

# ------------------------------------------------------------------------------
# Supply straps
# ------------------------------------------------------------------------------
# The op-amp's rails are metal 5 along its row, vss below vdd, and stop short
# of the class-AB stage's Miller capacitors. The network's vss line climbs to
# a metal 5 strap that rises to the vss rail. The vdd strap cannot cross the
# vss rail, so it rises right of the op-amp to the op-amp's narrow vdd link.
# The network draws no supply current, so the link's width costs no drop.

set strap_width 2.0
set rail_half   4.0     ;# half the width of the op-amp's rails
set vdd_strap_x [expr {$opamp_width + 1.6 + $strap_width / 2.0}]
set right_edge  [expr {$vdd_strap_x + $strap_width / 2.0}]

proc stack {x y} {
    via via3 $x $y
    via via4 $x $y 1.6 1.6
}

set vss_rail_high [expr {[y_of dorail_opamp vss] + $rail_half}]
set vdd_rail_high [expr {[y_of dorail_opamp vdd] + $rail_half}]

lassign [at dorail_network vss] x y
wire [list $x $y $x $stack_y]
stack $x $stack_y
vstrap m5 $x [expr {$stack_y - 0.8}] $vss_rail_high $strap_width

lassign [at dorail_network vdd] x y
wire [list $x $y $x $stack_y]
via via3 $x $stack_y
hstrap m4 $x $vdd_strap_x $stack_y 0.4
via via4 $vdd_strap_x $stack_y 1.6 1.6
set link_low  [expr {$vdd_rail_high - 1.1}]
set link_high [expr {$vdd_rail_high + 0.5}]
vstrap m5 $vdd_strap_x [expr {$stack_y - 0.8}] $link_high $strap_width
rect m5 $opamp_width $link_low $right_edge $link_high

# ------------------------------------------------------------------------------
# Signal nets
# ------------------------------------------------------------------------------
# inp rises straight from the network's inp line to the op-amp's input. out
# joins the op-amp's output, its inverting input and the network's out line
# on one track below the op-amp.

lassign [at dorail_network inp] -> inp_line_y
lassign [at dorail_opamp inp] x y
wire [list $x $inp_line_y $x $y]
via via3 $x $inp_line_y

set out_points {}
foreach {cell net} {dorail_opamp inn dorail_network out dorail_opamp out} {
    lassign [at $cell $net] x y
    wire [list $x $y $x $out_y]
    lappend out_points $x
}
hstrap m4 [tcl::mathfunc::min {*}$out_points] [tcl::mathfunc::max {*}$out_points] $out_y 0.4
foreach x $out_points { via via3 $x $out_y }

# The network's in line is metal 2 up to its pin, so a via2 takes it to
# metal 3 there.
lassign [at dorail_network in] x y
via via2 $x $y
wire [list $x $y $x $in_y]
via via3 $x $in_y
hstrap m4 $x $right_edge $in_y 0.4

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# Supplies and bias on the left edge, in and the trim code on the right, out
# on the bottom. Pins on one edge stay at least 5 um apart.

set ports {vdd vss in out ibias pd trim0 trim1 trim2 trim3 trim4}

proc direction {class use} {
    port class $class
    port use $use
}

# rails, painted here too so that the pin owns its metal
foreach {net use} {vdd power vss ground} {
    set y [y_of dorail_opamp $net]
    rect m5 0 [expr {$y - $rail_half}] 1.6 [expr {$y + $rail_half}]
    pin $net m5 0.8 $y
    direction inout $use
}

# bias and power-down, down in the free corner under the op-amp
foreach {net y} [list pd [expr {$band_low - 10.0}] ibias [expr {$band_low - 20.0}]] {
    lassign [at dorail_opamp $net] x top
    wire [list $x $top $x $y]
    via via3 $x $y
    hstrap m4 0 $x $y 0.4
    pin $net m4 0.2 $y
    direction input signal
}

# input, on its band track
pin in m4 [expr {$right_edge - 0.2}] $in_y
direction input signal

# trim code, each from its line on the network's right side
set trim_y0 [expr {[lindex $origin(dorail_network) 1] + 62.0}]
foreach net {trim0 trim1 trim2 trim3 trim4} index {0 1 2 3 4} {
    set y [expr {$trim_y0 + 6.0 * $index}]
    lassign [at dorail_network $net] x -
    hstrap m4 $x $right_edge $y 0.4
    via via3 $x $y
    pin $net m4 [expr {$right_edge - 0.2}] $y
    direction input signal
}

# output, down the network's out line to the bottom edge
lassign [at dorail_network out] x y
wire [list $x $y $x 0.2]
pin out m3 $x 0.2
direction output signal

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "dorail: [box width] x [box height] internal units"
file mkdir build/layout
gds write build/layout/dorail.gds
lef write build/layout/dorail.lef -hide
quit -noprompt
