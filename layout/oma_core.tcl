# oma_core layout

# The sub-cells oma_input and oma_output are drawn first, by their own scripts, in this folder.
# This script stacks them into one strip, joins the interface rails across the gap and draws the ports.

# Start from an empty top cell, because load would add to an old one
foreach stale [glob -nocomplain oma_core.mag] { file delete $stale }
load oma_core
box values 0 0 0 0
snap internal

# Drawing helpers, in um
proc grid {value} {
    return [format "%.3f" [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Strip width and the gap between the sub-cells
set strip_width 48.0
set gap 2.0

# Interface rails on Metal4: net, x centre, width
set rails {
    VSS  1.2  1.6
    FB   3.4  0.4
    OUTA 4.6  0.6
    G4   6.2  0.4
    G4B  7.2  0.4
    EN   8.2  0.4
    ENB  9.2  0.4
    VCN  10.6 0.4
    VCP  11.6 0.4
    N    13.0 0.6
    P    14.4 0.6
    VDD  46.6 1.6
}

# Place a sub-cell with its lower-left corner at y, and return its height
proc place {cell name y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0um [grid $y]um
    identify $name
    select cell $name
    set units [units]
    units microns
    lassign [box values] left bottom right top
    units {*}$units
    select clear
    puts "oma_core: placed $cell from y = [grid $bottom] to [grid $top] um, x from [grid $left] to [grid $right] um"
    if {$left < -0.001 || $right > $::strip_width + 0.001} {
        error "oma_core: $cell reaches outside the strip's 0 to $::strip_width um"
    }
    return [list $bottom $top]
}

# Stack the cells
lassign [place oma_input XIN 0] input_bottom input_top
set output_y [expr {$input_top + $gap}]
lassign [place oma_output XOUT $output_y] output_bottom output_top

# Join each rail across the gap, overlapping both cells' ends
foreach {net x width} $rails {
    set half [expr {$width / 2.0}]
    rect m4 [expr {$x - $half}] [expr {$input_top - 0.5}] [expr {$x + $half}] [expr {$output_y + 0.5}]
}

# Draw a port pad on Metal4 over a rail end, labelled, in the schematic's order
proc draw_port {net layer x y index} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net FreeSans 0.3um 0 0 0 c $layer
    port make $index
}

# Port places: net, layer, x, y
set port_places [dict create]
foreach {net x width} $rails {
    dict set port_places $net [list m4 $x 0.5]
}

# Inputs and the column bias leave oma_input at its bottom edge
dict set port_places INP [list m4 24.0 0.5]
dict set port_places INM [list m4 23.2 0.5]
dict set port_places VBN [list m4 16.4 0.5]

# OUTB leaves oma_output at its top edge, towards the hold pair
dict set port_places OUTB [list m4 40.0 [expr {$output_top - 0.5}]]

# VCLAMP is the bar across the strip in oma_output, at the height that its script left
source oma_output.ports
dict set port_places VCLAMP [list m3 1.0 [expr {$output_y + $vclamp_bar_y}]]

# Ports, in the schematic's order
set index 1
foreach net {VDD VSS VCLAMP INP INM FB OUTA OUTB VBN EN ENB G4 G4B} {
    lassign [dict get $port_places $net] layer x y
    draw_port $net $layer $x $y $index
    incr index
}

# Write the cell
select top cell
set units [units]
units microns
lassign [box values] left bottom right top
units {*}$units
puts [format "oma_core: strip %.2f x %.2f um, %.0f um2 as drawn" \
    [expr {$right - $left}] [expr {$top - $bottom}] [expr {($right - $left) * ($top - $bottom)}]]
save oma_core
writeall force
gds write oma_core_drawn.gds
puts "oma_core: wrote oma_core_drawn.gds"
quit -noprompt
