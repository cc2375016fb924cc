# ==============================================================================
# mim_alone.tcl  extraction of the class-AB MIM capacitors drawn alone
# ==============================================================================
# Run by make mim-alone from the project's root. The table goes to
# build/mim_alone/table.txt only once every capacitor is read, so a script that
# stops early leaves none.

# The capacitors' names and sides are read from the class-AB layout script,
# so a resized capacitor is read at its drawn size.
set handle [open layout/dorail_classab.tcl]
set script [read $handle]
close $handle
if {![regexp {set cap_column \{([^\}]*)\}} $script -> column]} {
    puts "mim_alone: no cap_column in layout/dorail_classab.tcl"
    quit -noprompt
}
set capacitors {}
foreach {name side top bottom} $column { lappend capacitors $name $side }

# kit's typical MIM capacitance and its drawn-to-real side change
set area_ff  2.00     ;# fF/um2
set edge_ff  0.19     ;# fF/um
set side_dw  -0.025   ;# um

set folder build/mim_alone
file mkdir $folder
set root [pwd]
snap internal

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
# Each device is flattened into a top cell of its own and extracted as signoff
# extracts a flat cell. The generator's top plate sits 0.73 um left of the
# bottom plate's centre. Metal 4 and metal 3 over the plate's area are its
# contact and its cap layer, where a label on m4 or m3 attaches to nothing, so
# the top plate's label goes on the plate's rim above its contact and the
# bottom plate's on bare metal 3 right of the top plate.

proc draw {name side} {
    set device [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    load mim_${name}_cell
    box values 0 0 0 0
    getcell $device
    flatten mim_$name
    load mim_$name
    select top cell
    lassign [box values] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2 + round(-0.73 * 200)}]
    set y [expr {($y1 + $y2) / 2}]

    set top_y    [expr {$y + round(($side / 2.0 - 0.1) * 200)}]
    set bottom_x [expr {$x + round(($side / 2.0 + 0.2) * 200)}]
    box values [expr {$x - 10}] [expr {$top_y - 10}] [expr {$x + 10}] [expr {$top_y + 10}]
    label top c mimcap
    box values [expr {$bottom_x - 10}] [expr {$y - 10}] [expr {$bottom_x + 10}] [expr {$y + 10}]
    label bottom c m3
    select top cell
}

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

proc extract_flat {name} {
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o mim_$name.spice
    return [file join [pwd] mim_$name.spice]
}

proc farads {text} {
    array set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9}
    if {[regexp -nocase {^([-+0-9.eE]+)([afpn]?)$} $text -> number prefix] && $prefix ne ""} {
        return [expr {$number * $scale([string tolower $prefix])}]
    }
    return [expr {double($text)}]
}

# the device's sizes and the summed capacitance from top to bottom
proc read_netlist {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set w 0
    set l 0
    set between 0.0
    foreach line [split $text \n] {
        if {[string match -nocase "X* sky130_fd_pr__cap_mim_m3_1 *" $line]} {
            regexp {\yw=([0-9.]+)} $line -> w
            regexp {\yl=([0-9.]+)} $line -> l
        } elseif {[regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            if {[lsort [list $a $b]] eq {bottom top}} { set between [expr {$between + [farads $value]}] }
        }
    }
    return [list $w $l [expr {$between * 1e15}]]
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

set rows [list [format "%-4s %7s %9s %12s %14s %7s" name side area device_fF between_fF share]]
foreach {name side} $capacitors {
    draw $name $side
    cd $folder
    if {[catch {extract_flat $name} problem]} {
        cd $root
        puts "mim_alone: $name: $problem"
        quit -noprompt
    }
    lassign [read_netlist mim_$name.spice] w l between
    cd $root
    if {$w == 0 || $l == 0} {
        puts "mim_alone: $name: no cap_mim_m3_1 in the extraction"
        quit -noprompt
    }
    if {$between <= 0} {
        puts "mim_alone: $name: no capacitance from top to bottom beside the device"
        quit -noprompt
    }
    set wc [expr {$w + $side_dw}]
    set lc [expr {$l + $side_dw}]
    set device [expr {$area_ff * $wc * $lc + $edge_ff * 2 * ($wc + $lc)}]
    lappend rows [format "%-4s %7.2f %9.1f %12.1f %14.2f %6.2f%%" \
                      $name $side [expr {$w * $l}] $device $between [expr {100 * $between / $device}]]
}

set handle [open $folder/table.txt w]
puts $handle [join $rows \n]
close $handle
puts [join $rows \n]
quit -noprompt
