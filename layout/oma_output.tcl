# oma_output layout

set oma_output_alone [expr {[lsearch -glob $::argv *oma_output.tcl] >= 0}]
set oma_output_caller [cellname list self]

namespace eval oma_output {

# Output cascodes as in the schematic (MNCA/MNCB, MPCA/MPCB): total w and l
# of one side, drawn as two units of two fingers
variable cascode {
    nmos {w 36 l 0.5}
    pmos {w 24 l 0.5}
}

# Strip, tracks and rows, in um
variable strip_width 48.0
variable centre 24.0
variable pitch 0.6
variable track_width 0.3
variable stub_width 0.2
variable row_gap 1.4
variable clearance 0.6
variable height_limit 130.0

# Interface rails on Metal4: x, width, and the channels each one feeds
variable rails {
    VSS  1.2  1.6 {tap_sd ch2 ch3}
    FB   3.4  0.4 {tap_sd}
    OUTA 4.6  0.6 {tap_sd bottom ch3}
    G4   6.2  0.4 {tap_gate}
    G4B  7.2  0.4 {tap_gate}
    EN   8.2  0.4 {ch4}
    ENB  9.2  0.4 {ch2}
    VCN  10.6 0.4 {ch2}
    VCP  11.6 0.4 {ch4}
    N    13.0 0.6 {ch2}
    P    14.4 0.6 {ch4}
    VDD  46.6 1.6 {tap_sd ch3 ch4}
}

# OUTB leaves at the top on x = 40. Below the output channel it runs on
# x = 43.6, over the replica column RR1B rather than the loop column RL1B.
variable outb_top_x 40.0
variable outb_low_x 43.6

# Metal3 tracks of each channel, bottom to top
# A pair a|b shares one track in two pieces; shield:NET spans the channel.
variable channels {
    tap_sd   {VSS VDD FB LN1 OUTA shield:VSS OUTB RN1 DUMMY}
    tap_gate {G4 G4B DUMMY}
    bottom   {OUTB RN3 RN2 RN1 VCLAMP LN1 LN2 LN3 OUTA}
    top      {LM4 LM3 LM2 LM1 VCLAMP RM1 RM2 RM3 RM4}
    ch2      {N ONA ONB VSS VCN ENB}
    ch3      {VSS ONA ONB OUTA shield:VSS OUTB OPA OPB VDD}
    ch4      {VCP EN VDD OPA OPB P}
}

# Metal4 links between channels: net, x, channels
# The first three pass through gaps of the tap switch row.
variable links {
    LN1   24.0  {tap_sd bottom}
    RN1   30.82 {tap_sd bottom}
    DUMMY 37.64 {tap_sd tap_gate}
    ONA   41.1  {ch2 ch3}
    ONB   41.9  {ch2 ch3}
    OPA   41.1  {ch3 ch4}
    OPB   41.9  {ch3 ch4}
}

# String array, one rppd column each, left to right: half, bottom net, top net
# Every unit's halves sit on mirror columns k and 17 - k.
variable array_pitch 2.48
variable columns {
    DUMMY VCLAMP VCLAMP
    RR1A  OUTB   RM1
    RL1A  OUTA   LM1
    RR2A  RN3    RM2
    RL2A  LN3    LM2
    RR3A  RN2    RM3
    RL3A  LN2    LM3
    RR4A  RN1    RM4
    RL4A  LN1    LM4
    RL4B  VCLAMP LM4
    RR4B  VCLAMP RM4
    RL3B  LN1    LM3
    RR3B  RN1    RM3
    RL2B  LN2    LM2
    RR2B  RN2    RM2
    RL1B  LN3    LM1
    RR1B  RN3    RM1
    DUMMY VCLAMP VCLAMP
}

# Head centre and outer edge of a column, from the array's middle, and the
# Via1 cuts that the generator puts in each head
variable head_y 24.29
variable head_outer 24.475
variable head_cuts 5

# VCLAMP bar on Metal3 across the whole strip, so that columns abut
variable bar_width 3.0

# VCLAMP return: resistances from the kit's Magic technology, extract style
# ngspice: Metal2 and Metal3 88 mohm/sq and 9 ohm a Via1 or Via2 cut
# (typical), 103 mohm/sq and 20 ohm a cut (its hrhc variant)
variable sheet {typical 0.088 high 0.103}
variable cut {typical 9.0 high 20.0}
variable vclamp_limit 5.0

# Drawing helpers, on the 5 nm grid
proc grid {value} { return [format "%.3f" [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {kind x y} {
    set lower [dict get {via1 m1 via2 m2 via3 m3} $kind]
    set upper [dict get {via1 m2 via2 m3 via3 m4} $kind]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Paint a via array over a region and return its number of cuts
# Magic cuts 0.19 um squares 0.22 um apart, or 0.29 um apart in a region
# over 1.42 um both ways, and centres them in the region.
proc via_array {kind x1 y1 x2 y2} {
    set lower [dict get {via1 m1 via2 m2 via3 m3} $kind]
    set upper [dict get {via1 m2 via2 m3 via3 m4} $kind]
    rect $lower [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $upper [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $kind $x1 $y1 $x2 $y2
    set dx [expr {abs($x2 - $x1)}]
    set dy [expr {abs($y2 - $y1)}]
    set space [expr {min($dx, $dy) > 1.42 ? 0.29 : 0.22}]
    set nx [expr {int(floor(($dx - 0.01 + $space) / (0.19 + $space) + 1e-9))}]
    set ny [expr {int(floor(($dy - 0.01 + $space) / (0.19 + $space) + 1e-9))}]
    return [expr {$nx * $ny}]
}

proc tag {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# Drawing state
variable cells {}
variable placed [dict create]
variable column_x [dict create]
variable column_half [dict create]
variable vclamp_stacks {}
variable ncascode {}
variable pcascode {}
variable array_y 0
variable column_count 0
variable bar_y1 0
variable bar_y2 0
variable bar_centre 0
variable cell_top 0

# Vertical Metal2 and Metal4 pieces, kept to catch clashes before drc
# Each has 0.3 um via pads at its ends.
variable verticals {}
proc vertical {layer net x y1 y2 width} {
    variable verticals
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
    lappend verticals [list $layer $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $width]
}

# Track places
variable track_y [dict create]
variable track_x [dict create]
proc track_of {channel net} {
    variable channels
    variable track_y
    variable pitch
    set index 0
    foreach entry [dict get $channels $channel] {
        if {$net in [split $entry |]} {
            return [expr {[dict get $track_y $channel] + $index * $pitch}]
        }
        incr index
    }
    error "oma_output: $net has no track in $channel"
}
proc use_track {channel net x} {
    variable track_x
    dict lappend track_x "$channel $net" $x
}
proc channel_height {channel} {
    variable channels
    variable pitch
    return [expr {([llength [dict get $channels $channel]] - 1) * $pitch}]
}

# Take a Metal2 stub from (x, y) to the net's track; drawn by draw_pins
variable pins {}
proc pin {channel net x y} {
    variable pins
    lappend pins [list $channel $net $x $y]
    use_track $channel $net $x
}

# Draw the stubs. Stubs of one net that land close together on a track are
# joined by a Metal2 bar there and share cuts at least 0.41 um apart, so that
# neither Metal2 spacing nor Via2 spacing fails between them.
proc draw_pins {} {
    variable pins
    variable stub_width
    set groups [dict create]
    foreach item $pins {
        lassign $item channel net x y
        dict lappend groups "$channel $net" [list $x $y]
    }
    dict for {key items} $groups {
        lassign $key channel net
        set ty [track_of $channel $net]
        set cluster {}
        foreach item [concat [lsort -real -index 0 $items] {{1e9 0}}] {
            lassign $item x y
            if {[llength $cluster] && $x - [lindex $cluster end 0] >= 0.51} {
                set xs [lmap pair $cluster {lindex $pair 0}]
                if {[llength $xs] > 1} {
                    rect m2 [expr {[lindex $xs 0] - 0.15}] [expr {$ty - 0.15}] \
                        [expr {[lindex $xs end] + 0.15}] [expr {$ty + 0.15}]
                }
                set last -1e9
                foreach pair $cluster {
                    lassign $pair cx cy
                    vertical m2 $net $cx $cy [expr {$ty + ($ty > $cy ? 0.15 : -0.15)}] $stub_width
                    if {$cx - $last >= 0.41} {
                        via via2 $cx $ty
                        set last $cx
                    }
                }
                set cluster {}
            }
            lappend cluster $item
        }
    }
}

# Generator geometry of an hv MOS with guard 1 and set_y_to_guard 0.6
proc finger_pitch {l} { return [expr {$l + 0.38}] }
proc half_x {l nf} { return [expr {$nf * [finger_pitch $l] / 2.0 + 0.59}] }
proc half_y {w} { return [expr {$w / 2.0 + 0.955}] }

# Device tables: name, n or p, finger w and l, strips left to right, gate
# of each finger, x. A finger between two strips of one net is a dummy.

# Tap switch row, mirrored about the centre, string taps on the inner side
proc tap_row {} {
    variable centre
    variable row_gap
    set step [expr {2 * [half_x 0.45 1] + $row_gap}]
    set first [expr {$centre + $row_gap / 2 + [half_x 0.45 1]}]
    set row {}
    foreach k {4 3 2 1} kind {p n p n} strips {{FB OUTA} {FB OUTA} {FB LN1} {FB LN1}} \
            gate {G4 G4B G4B G4} w {2 1 2 1} {
        lappend row ML$k $kind $w 0.45 $strips $gate \
            [expr {2 * $centre - $first - ($k - 1) * $step}]
    }
    foreach k {1 2 3 4} kind {n p n p} strips {{RN1 DUMMY} {RN1 DUMMY} {OUTB DUMMY} {OUTB DUMMY}} \
            gate {G4 G4B G4B G4} w {1 2 1 2} {
        lappend row MR$k $kind $w 0.45 $strips $gate [expr {$first + ($k - 1) * $step}]
    }
    set x [expr {$first + 3 * $step + [half_x 0.45 1] + $row_gap + [half_x 0.5 2]}]
    lappend row MR5 n 2 0.5 {VSS VSS VSS} {DUMMY DUMMY} $x
    set x [expr {$x + 2 * [half_x 0.5 2] + $row_gap}]
    lappend row MR6 p 4 0.5 {VDD VDD VDD} {DUMMY DUMMY} $x
    return $row
}

# Output group strips: dummy fingers at both ends, A and B common-centroid
proc sink_row {} {
    variable centre
    return [list MNOAB n 6 4 {VSS VSS ONA VSS ONB VSS ONB VSS ONA VSS VSS} \
        {VSS N N N N N N N N VSS} $centre]
}
proc output_row {} {
    variable centre
    return [list MPOAB p 6 2 {VDD VDD OPA VDD OPB VDD OPB VDD OPA VDD VDD} \
        {VDD P P P P P P P P VDD} $centre]
}

# Cascodes as six two-finger units D A B B A D, then the power-down pulls
# The group sits left of centre, so that OUTA and OUTB run alike in length.
variable cascode_x 21.93
proc cascode_row {kind gate source_a source_b rail pull_gate} {
    variable cascode
    variable cascode_x
    variable row_gap
    set size [dict get $cascode [dict get {n nmos p pmos} $kind]]
    set w [expr {[dict get $size w] / 4.0}]
    set l [dict get $size l]
    set unit [expr {2 * [half_x $l 2] + $row_gap}]
    set prefix M[string toupper $kind]C
    set row {}
    foreach name {D1 A1 B1 B2 A2 D2} k {0 1 2 3 4 5} {
        switch [string index $name 0] {
            D { set strips [list $rail $rail $rail]; set gates [list $rail $rail] }
            A { set strips [list $source_a OUTA $source_a]; set gates [list $gate $gate] }
            B { set strips [list $source_b OUTB $source_b]; set gates [list $gate $gate] }
        }
        lappend row $prefix$name $kind $w $l $strips $gates [expr {$cascode_x + ($k - 2.5) * $unit}]
    }
    set x [expr {$cascode_x + 2.5 * $unit + [half_x $l 2] + $row_gap + [half_x 0.45 1]}]
    foreach number {8 9} source [list $source_a $source_b] {
        lappend row Q[string toupper $kind]$number $kind 1 0.45 [list $source $rail] [list $pull_gate] $x
        set x [expr {$x + 2 * [half_x 0.45 1] + $row_gap}]
    }
    return $row
}

# Place one row of devices and wire it to its channels
# A flipped row has its gates below and its strips above. A row whose strips
# and gates leave on one side gets narrow gate vias of its own, because the
# generator's gate pads come 0.2 um from the strips' stubs.
proc place_row {row flip sd_channel gate_channel own_gate_vias ring_tie base align} {
    variable cells
    variable placed
    variable centre
    set side [expr {$flip ? -1 : 1}]
    set height [row_height $row]
    set common [list guard 1 topc 1 botc 0 viasrc 100 viadrn 100 doports 0 conn_gates 0 \
        set_y_to_guard 0.6 viagate [expr {$own_gate_vias ? 0 : 100}]]
    foreach {name kind w l strips gates cx} $row {
        set nf [expr {[llength $strips] - 1}]
        set hy [half_y $w]
        set cy [expr {$align eq "bottom" ? $base + $hy : $base + $height - $hy}]
        set cell [magic::gencell_makecell sg13g2::sg13_hv_[dict get {n nmos p pmos} $kind] \
            w $w l $l nf $nf {*}$common]
        lappend cells $cell
        box values 0 0 0 0
        if {$flip} {
            getcell $cell v child 0 0 parent [grid $cx]um [grid $cy]um
        } else {
            getcell $cell child 0 0 parent [grid $cx]um [grid $cy]um
        }
        identify $name
        dict set placed $name [list $kind $w $l $nf $cx $cy $strips $gates]
        puts "oma_output: placed $name [dict get {n nmos p pmos} $kind] w=$w l=$l nf=$nf at\
            ([format %.2f $cx], [format %.2f $cy])"

        # Take the strips to the drain channel and the gates to the gate channel
        set p [finger_pitch $l]
        set active [expr {$cy - 0.095 * $side}]
        set index 0
        foreach net $strips {
            pin $sd_channel $net [expr {$cx + ($index - $nf / 2.0) * $p}] $active
            incr index
        }
        set gate_y [expr {$active + $side * ($w / 2.0 + 0.22)}]
        set index 0
        foreach net $gates {
            set gx [expr {$cx + ($index + 0.5 - $nf / 2.0) * $p}]
            if {$own_gate_vias} { via via1 $gx $gate_y }
            pin $gate_channel $net $gx $gate_y
            incr index
        }

        # Tie the guard ring on its outer side, or on its edge at both ends
        set ring_net [dict get {n VSS p VDD} $kind]
        set hx [half_x $l $nf]
        if {$ring_tie eq "side"} {
            set tx [expr {$cx + ($cx < $centre ? -1 : 1) * ($hx - 0.08)}]
            via via1 $tx $cy
            pin $sd_channel $ring_net $tx $cy
        } else {
            set ty [expr {$cy + ($ring_tie eq "top" ? 1 : -1) * ($hy - 0.08)}]
            foreach index [list 0 [expr {$nf - 1}]] {
                set tx [expr {$cx + ($index - $nf / 2.0 + 0.25) * $p}]
                via via1 $tx $ty
                pin $sd_channel $ring_net $tx $ty
            }
        }
    }
}

# Height of a row's tallest ring
proc row_height {row} {
    set height 0
    foreach {name kind w l strips gates x} $row { set height [expr {max($height, 2 * [half_y $w])}] }
    return $height
}

# Ring outline of a placed row, for its merged well
proc row_box {row} {
    variable placed
    set xs {}
    set ys {}
    foreach {name kind w l strips gates x} $row {
        lassign [dict get $placed $name] kind w l nf cx cy
        lappend xs [expr {$cx - [half_x $l $nf]}] [expr {$cx + [half_x $l $nf]}]
        lappend ys [expr {$cy - [half_y $w]}] [expr {$cy + [half_y $w]}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc mean {values} {
    set total 0.0
    foreach value $values { set total [expr {$total + $value}] }
    return [expr {$total / [llength $values]}]
}

# Centroid x of the string units named
proc centroid {units} {
    variable column_x
    variable column_half
    set xs {}
    dict for {index half} $column_half {
        if {[string range $half 0 2] in $units} { lappend xs [dict get $column_x $index] }
    }
    return [mean $xs]
}

# Draw the cell; its own names stay local
proc draw {} {
    foreach name [info vars [namespace current]::*] { variable [namespace tail $name] }

    # Remove an old oma_output.mag first, because load would add to it
    foreach stale [glob -nocomplain oma_output.mag] { file delete $stale }
    load oma_output
    box values 0 0 0 0
    snap internal

    # Stack the floorplan from the bottom edge: every channel's place is set
    # before the rows that reach it are drawn
    set rows [list tap [tap_row] sink [sink_row] ncascode [cascode_row n VCN ONA ONB VSS ENB] \
        pcascode [cascode_row p VCP OPA OPB VDD EN] output [output_row]]
    set ncascode [dict get $rows ncascode]
    set pcascode [dict get $rows pcascode]
    set base [dict create]
    set y $pitch
    dict set track_y tap_sd $y
    set y [expr {$y + [channel_height tap_sd] + $clearance}]
    dict set base tap $y
    set y [expr {$y + [row_height [dict get $rows tap]] + $clearance}]
    dict set track_y tap_gate $y
    set y [expr {$y + [channel_height tap_gate] + 0.45}]
    set bar_y1 [expr {$y + $track_width / 2}]
    set bar_y2 [expr {$bar_y1 + $bar_width}]
    set bar_centre [expr {($bar_y1 + $bar_y2) / 2}]
    set y [expr {$bar_y2 + 0.45}]
    dict set track_y bottom $y
    set y [expr {$y + [channel_height bottom] + 0.5}]
    set array_y [expr {$y + $head_outer}]
    dict set track_y top [expr {$array_y + $head_outer + 0.5}]
    set y [expr {[dict get $track_y top] + [channel_height top] + $clearance}]
    foreach {row channel} {sink ch2 ncascode ch3 pcascode ch4} {
        dict set base $row $y
        set y [expr {$y + [row_height [dict get $rows $row]] + $clearance}]
        dict set track_y $channel $y
        set y [expr {$y + [channel_height $channel] + $clearance}]
    }
    dict set base output $y
    set cell_top [expr {$y + [row_height [dict get $rows output]] + 0.69}]

    # Tap switches, drains below and gates above
    place_row [dict get $rows tap] 0 tap_sd tap_gate 0 side [dict get $base tap] bottom

    # VCLAMP bar
    rect m3 0 $bar_y1 $strip_width $bar_y2
    tag VCLAMP m3 1.0 $bar_centre

    # Leave the bar's height for the top cell's VCLAMP port
    set ports [open oma_output.ports w]
    puts $ports "set vclamp_bar_y [format %.3f $bar_centre]"
    close $ports

    # String array, not rotated, bodies vertical
    set column_count [expr {[llength $columns] / 3}]
    set cell [magic::gencell_makecell sg13g2::rppd w 2 l 48.1 bar 0 guard 0 doports 0 nx $column_count]
    lappend cells $cell
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $centre]um [grid $array_y]um
    identify RSTRING
    puts "oma_output: placed RSTRING rppd w=2 l=48.1, $column_count columns at\
        ([format %.2f $centre], [format %.2f $array_y])"

    # Output rows, bottom to top
    place_row [dict get $rows sink] 0 ch2 ch2 1 top [dict get $base sink] bottom
    place_row $ncascode 1 ch3 ch2 0 side [dict get $base ncascode] top
    place_row $pcascode 0 ch3 ch4 0 side [dict get $base pcascode] bottom
    place_row [dict get $rows output] 1 ch4 ch4 1 bottom [dict get $base output] bottom

    # Merge the wells of each PMOS row, which are all on VDD
    foreach row [list $pcascode [dict get $rows output]] {
        lassign [row_box $row] x1 y1 x2 y2
        rect nwell [expr {$x1 - 0.69}] [expr {$y1 - 0.69}] [expr {$x2 + 0.69}] [expr {$y2 + 0.69}]
    }

    # Array heads: a narrow stub each, wide via stacks from the VCLAMP heads
    # down to the bar, and the dummies tied at both ends
    set index 0
    foreach {half bottom_net top_net} $columns {
        set x [expr {$centre + ($index - ($column_count - 1) / 2.0) * $array_pitch}]
        dict set column_x $index $x
        dict set column_half $index $half
        set low [expr {$array_y - $head_y}]
        set high [expr {$array_y + $head_y}]
        if {$half eq "DUMMY"} {
            vertical m2 VCLAMP $x $bar_y1 [expr {$low + 0.15}] $track_width
            via via2 $x $bar_centre
            pin top VCLAMP $x [expr {$high - 0.15}]
        } elseif {$bottom_net eq "VCLAMP"} {
            # Keep the added cuts 0.3 um below the head's own, clear of V1.b
            set m1_bottom [expr {$low - 1.6}]
            rect m1 [expr {$x - 0.98}] $m1_bottom [expr {$x + 0.98}] [expr {$low + 0.14}]
            set via1_cuts [via_array via1 [expr {$x - 0.93}] [expr {$m1_bottom + 0.05}] \
                [expr {$x + 0.93}] [expr {$low - 0.45}]]
            set stack_top [expr {$low + 0.18}]
            rect m2 [expr {$x - 1.0}] $bar_y1 [expr {$x + 1.0}] $stack_top
            lappend verticals [list m2 VCLAMP $x $bar_y1 $stack_top 2.0]
            set via2_cuts [via_array via2 [expr {$x - 0.95}] [expr {$bar_centre - 1.3}] \
                [expr {$x + 0.95}] [expr {$bar_centre + 1.3}]]
            set shield_y [track_of bottom VCLAMP]
            via_array via2 [expr {$x - 0.95}] [expr {$shield_y - 0.1}] [expr {$x + 0.95}] [expr {$shield_y + 0.1}]
            use_track bottom VCLAMP $x
            pin top $top_net $x [expr {$high - 0.15}]
            lappend vclamp_stacks [list $half $x [expr {($m1_bottom + $low - 0.45) / 2}] \
                [expr {$via1_cuts + $head_cuts}] $via2_cuts]
        } else {
            pin bottom $bottom_net $x [expr {$low + 0.15}]
            pin top $top_net $x [expr {$high - 0.15}]
        }
        incr index
    }

    # Fill between the two VCLAMP stacks
    set xs [lmap item $vclamp_stacks {lindex $item 1}]
    rect m2 [tcl::mathfunc::min {*}$xs] $bar_y1 [tcl::mathfunc::max {*}$xs] \
        [expr {$array_y - $head_y + 0.18}]

    # Tie the VCLAMP shields to the bar at both edges of the strip
    foreach x {1.0 47.0} {
        vertical m2 VCLAMP $x $bar_y1 [expr {[track_of top VCLAMP] + 0.15}] 0.6
        via via2 $x $bar_centre
        foreach channel {bottom top} {
            via via2 $x [track_of $channel VCLAMP]
            use_track $channel VCLAMP $x
        }
    }

    # Metal4 links between channels
    foreach {net x used} $links {
        set ys [lmap channel $used {track_of $channel $net}]
        vertical m4 $net $x [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] $track_width
        foreach channel $used {
            via via3 $x [track_of $channel $net]
            use_track $channel $net $x
        }
    }

    # Interface rails from the bottom edge up to their highest track
    foreach {net x width used} $rails {
        set top 0
        foreach channel $used {
            set ty [track_of $channel $net]
            via via3 $x $ty
            use_track $channel $net $x
            set top [expr {max($top, $ty + 0.15)}]
            set shield [lsearch -exact [dict get $channels $channel] shield:$net]
            if {$shield >= 0} {
                set top [expr {max($top, [dict get $track_y $channel] + $shield * $pitch + 0.15)}]
            }
        }
        vertical m4 $net $x 0 $top $width
        tag $net m4 $x 0.3
        puts "oma_output: rail $net x=$x width $width from y=0 to y=[format %.3f $top]"
    }

    # OUTB: the low rail joins the tap row, the string and the output
    # channel, and the top rail takes it on to the top edge
    set ys {}
    foreach channel {tap_sd bottom ch3} {
        set ty [track_of $channel OUTB]
        via via3 $outb_low_x $ty
        use_track $channel OUTB $outb_low_x
        lappend ys $ty
    }
    vertical m4 OUTB $outb_low_x [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}] 0.6
    via via3 $outb_top_x [track_of ch3 OUTB]
    use_track ch3 OUTB $outb_top_x
    vertical m4 OUTB $outb_top_x [expr {[track_of ch3 OUTB] - 0.15}] $cell_top 0.6
    tag OUTB m4 $outb_top_x [expr {$cell_top - 0.3}]
    puts "oma_output: rail OUTB x=$outb_top_x width 0.6 from y=[format %.3f [expr {[track_of ch3 OUTB] - 0.15}]]\
        to the top edge y=[format %.3f $cell_top]"
    puts "oma_output: VCLAMP bar x=0 to $strip_width, y=[format %.3f $bar_y1] to [format %.3f $bar_y2]"

    draw_pins

    # Draw every track over its ends; a shield spans its channel from its rail
    set half [expr {$track_width / 2}]
    dict for {channel entries} $channels {
        set ends {}
        dict for {key xs} $track_x {
            if {[lindex $key 0] eq $channel} { lappend ends {*}$xs }
        }
        set index 0
        foreach entry $entries {
            set ty [expr {[dict get $track_y $channel] + $index * $pitch}]
            set pieces {}
            incr index
            if {[string match shield:* $entry]} {
                set net [string range $entry 7 end]
                set rail_x [lindex $rails [expr {[lsearch -exact $rails $net] + 1}]]
                via via3 $rail_x $ty
                rect m3 [expr {min($rail_x, [tcl::mathfunc::min {*}$ends]) - $half}] [expr {$ty - $half}] \
                    [expr {[tcl::mathfunc::max {*}$ends] + $half}] [expr {$ty + $half}]
                continue
            }
            foreach net [split $entry |] {
                if {![dict exists $track_x "$channel $net"]} {
                    error "oma_output: track $net in $channel has nothing on it"
                }
                set xs [dict get $track_x "$channel $net"]
                if {[llength $xs] < 2} { error "oma_output: track $net in $channel has one end" }
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
                foreach {other ox1 ox2} $pieces {
                    if {$x1 < $ox2 + 0.21 && $ox1 < $x2 + 0.21} {
                        error "oma_output: $net and $other overlap on one track in $channel"
                    }
                }
                lappend pieces $net $x1 $x2
                rect m3 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
            }
        }
    }

    # Stop on vertical pieces of two nets that come too close
    foreach a $verticals {
        lassign $a layer net x low high width
        foreach b $verticals {
            lassign $b other_layer other_net other_x other_low other_high other_width
            if {$layer ne $other_layer || $net eq $other_net || $x > $other_x} { continue }
            set gap [expr {$other_x - $x - max($width / 2 + max($other_width, 0.3) / 2, \
                max($width, 0.3) / 2 + $other_width / 2)}]
            set space [expr {max($width, $other_width) > 0.39 ? 0.24 : 0.21}]
            if {$gap < $space && $low < $other_high + 0.21 && $other_low < $high + 0.21} {
                error "oma_output: $layer of $net at x=$x and of $other_net at x=$other_x clash"
            }
        }
    }

    # Label the inner nets that benches probe
    foreach {channel net} {bottom LN1 bottom LN2 bottom LN3 bottom RN1 bottom RN2 bottom RN3
            top LM1 top LM2 top LM3 top LM4 top RM1 top RM2 top RM3 top RM4
            ch2 ONA ch2 ONB ch4 OPA ch4 OPB tap_sd DUMMY} {
        tag $net m3 [mean [dict get $track_x "$channel $net"]] [track_of $channel $net]
    }

    # Report the VCLAMP return from each head to both ends of the bar
    foreach stack $vclamp_stacks {
        lassign $stack half x via_y via1_cuts via2_cuts
        set length [expr {$via_y - $bar_centre}]
        foreach end [list 0.0 $strip_width] {
            set results {}
            foreach corner {typical high} {
                set rs [dict get $sheet $corner]
                set rc [dict get $cut $corner]
                set total [expr {$rc / $via1_cuts + $rs * $length / 2.0 + $rc / $via2_cuts \
                    + $rs * abs($x - $end) / $bar_width}]
                lappend results "$corner [format %.2f $total]"
                if {$total > $vclamp_limit} {
                    error "oma_output: VCLAMP return from $half to x = $end is [format %.2f $total] ohm"
                }
            }
            puts "oma_output: VCLAMP return $half head to bar end x=$end: $via1_cuts Via1,\
                [format %.2f $length] um of 2 um Metal2, $via2_cuts Via2,\
                [format %.2f [expr {abs($x - $end)}]] um of $bar_width um Metal3: [join $results {, }] ohm"
        }
    }

    # Report the centroids of the string units and of the gain groups
    foreach {group units} {
        RL1 RL1 RL2 RL2 RL3 RL3 RL4 RL4 RR1 RR1 RR2 RR2 RR3 RR3 RR4 RR4
        "gain-4 loop part" RL4 "gain-1 loop part" {RL1 RL2 RL3 RL4} "replica string" {RR1 RR2 RR3 RR4}
    } {
        set x [centroid $units]
        puts "oma_output: centroid $group ([format %.3f $x], [format %.3f $array_y]),\
            [format %.3f [expr {abs($x - $centre)}]] um from the array centre\
            ([format %.3f $centre], [format %.3f $array_y])"
    }

    # Report the centroids of A and B in each output group
    foreach {group a b} {MNOAB ONA ONB MPOAB OPA OPB} {
        lassign [dict get $placed $group] kind w l nf cx cy strips
        set p [finger_pitch $l]
        foreach net [list $a $b] {
            set xs {}
            for {set j 0} {$j < $nf} {incr j} {
                if {$net in [lrange $strips $j [expr {$j + 1}]]} {
                    lappend xs [expr {$cx + ($j + 0.5 - $nf / 2.0) * $p}]
                }
            }
            puts "oma_output: centroid $group $net fingers ([format %.3f [mean $xs]], [format %.3f $cy])"
        }
    }
    foreach group {MNC MPC} {
        foreach unit {A B} {
            set xs {}
            dict for {name item} $placed {
                if {[string match $group$unit* $name]} {
                    lappend xs [lindex $item 4]
                    set cy [lindex $item 5]
                }
            }
            puts "oma_output: centroid $group$unit units ([format %.3f [mean $xs]], [format %.3f $cy])"
        }
    }

    # Report the outputs' Metal3 runs in the output channel
    foreach net {OUTA OUTB} {
        set xs [dict get $track_x "ch3 $net"]
        puts "oma_output: $net runs [format %.2f [expr {[tcl::mathfunc::max {*}$xs] \
            - [tcl::mathfunc::min {*}$xs]}]] um on Metal3 in the output channel"
    }

    # Save the cell and its devices
    if {$cell_top > $height_limit} {
        error "oma_output: [format %.2f $cell_top] um tall, over $height_limit um"
    }
    select top cell
    set units [units]
    units microns
    puts "oma_output: cell spans [box values] um, top edge at [format %.3f $cell_top] um"
    units {*}$units
    save oma_output
    writeall force oma_output {*}[lsort -unique $cells]
}

}

oma_output::draw

if {$oma_output_alone} {
    gds write oma_output.gds
    puts "oma_output: wrote [pwd]/oma_output.gds"
    quit -noprompt
} elseif {$oma_output_caller ne "(UNNAMED)"} {
    select clear
    load $oma_output_caller
}
