# oma_input layout

set oma_input_alone [expr {[lsearch -glob $::argv *oma_input.tcl] >= 0}]
set oma_input_caller [cellname list self]

namespace eval oma_input {

# Generators and spacings, in um
# guard_x pushes each ring out sideways, so that the gate via fits beyond the last stripe.
variable kit {n sg13_hv_nmos p sg13_hv_pmos}
variable ring_margin {n 0.46 p 0.77}
variable guard_x 0.9
variable gaps {same 0.9 well 1.9 mixed 1.0}
variable row_space 1.0
variable channel_margin 0.45
variable track_pitch 0.6
variable track_width 0.3
variable pin_width 0.3
variable riser_width 0.3
variable cell_width 48.0
variable keep_out 0.2

# Interface rails on Metal4, full height: net, x centre, width
variable rails {
    VSS 1.2 1.6   FB 3.4 0.4   OUTA 4.6 0.6   G4 6.2 0.4   G4B 7.2 0.4   EN 8.2 0.4
    ENB 9.2 0.4   VCN 10.6 0.4 VCP 11.6 0.4   N 13.0 0.6   P 14.4 0.6    VDD 46.6 1.6
}
# Metal4 risers of inner nets and of the inputs: net, x centre
# INP, INM and VBN start at the bottom edge. INM rises on both sides of INP to shield it.
variable input_axis 24.0
variable risers {
    INM 23.2  INP 24.0  INM 24.8
    VBN 16.4  NB1 17.1  VABN 17.8  VABP 18.5  SX 19.2  X1 19.9  VCF 20.6  PB1 21.3
    FP1 40.0  FN1 40.7  T2 41.4  T1 42.1  FN2 42.8  FP2 43.5
}
variable bottom_nets {INP INM VBN}
variable input_width 0.4

# Devices: instance, type, finger width, length, fingers, drain, gate, source, ring
# A resistor: instance, rppd, width, length of a row, rows in series, first end, last end
# Each input pair is split into halves a and b, laid out BAAB, so that the INP halves meet at the axis.
variable devices {
    QN7   n 1   0.45 1  S1   ENB  VSS  VSS
    MNT1  n 2   2    2  S1   NB1  VSS  VSS
    M1a   n 2   0.5  1  FP2  INP  S1   VSS
    M2a   n 2   0.5  1  FP1  INM  S2   VSS
    M2b   n 2   0.5  1  FP1  INM  S2   VSS
    M1b   n 2   0.5  1  FP2  INP  S1   VSS
    MNT2  n 2   2    2  S2   NB1  VSS  VSS
    RDN   rppd 0.5 19.25 4 S1  S2   -    -
    MN7   n 2   0.5  2  A2   VCF  FN1  VSS
    MNF   n 2   1    1  A1   VABN A2   VSS
    QN6   n 1   0.45 1  A2   ENB  VSS  VSS
    QN5   n 1   0.45 1  N    ENB  VSS  VSS
    MNAB  n 2   1    1  P    VABN N    VSS
    MN8   n 2   0.5  2  N    VCF  FN2  VSS
    QP7   p 1   0.45 1  T1   EN   VDD  VDD
    M3a   p 2   0.5  2  FN2  INP  T1   T1
    M4a   p 2   0.5  2  FN1  INM  T2   T2
    M4b   p 2   0.5  2  FN1  INM  T2   T2
    M3b   p 2   0.5  2  FN2  INP  T1   T1
    RDP   rppd 0.5 19.25 4 T1  T2   -    -
    MP7   p 4   0.5  4  A1   VCP  FP1  VDD
    MPF   p 3   1    2  A2   VABP A1   VDD
    QP6   p 1   0.45 1  A1   EN   VDD  VDD
    QP5   p 1   0.45 1  P    EN   VDD  VDD
    MPAB  p 3   1    2  N    VABP P    VDD
    MP8   p 4   0.5  4  P    VCP  FP2  VDD
    MB8   p 3   2    4  VCF  PB1  VDD  VDD
    MB4   p 3   2    4  Y1   Y1   VDD  VDD
    MB5   p 3   1    2  VABP VABP Y1   VDD
    MB9   p 2   2    1  VCP  VCP  VDD  VDD
    MB11  p 2.4 2    2  VBN  PB1  VDD  VDD
    QP2   p 1   0.45 1  VCP  EN   VDD  VDD
    QP3   p 1   0.45 1  VABP EN   VDD  VDD
    QP4   p 1   0.45 1  Y1   EN   VDD  VDD
    MS1   p 0.3 20   1  SX   ENB  VDD  VDD
    MN1   n 2   2    1  NB1  NB1  VSS  VSS
    MN2   n 2   2    4  PB1  NB1  RS   VSS
    RREF  rppd 1   27.5 4 RS  VSS  -    -
    MS2   n 2   1    1  SX   NB1  VSS  VSS
    MS3   n 1   1    1  PB1  SX   VSS  VSS
    MS4   n 1   0.45 1  SX   ENB  VSS  VSS
    QP1   p 1   0.45 1  PB1  EN   VDD  VDD
    QN1   n 1   0.45 1  NB1  ENB  VSS  VSS
    MB2   n 2   1    1  VABN VABN X1   VSS
    MB1   n 3   4    4  X1   X1   VSS  VSS
    MB7   n 1   4    1  VCF  VCF  VSS  VSS
    MB13  n 3   4    1  PR   N    VSS  VSS
    MB16  n 4.5 0.5  1  VCN  VCN  CX   VSS
    MB17  n 1.13 4   1  CX   VCN  VSS  VSS
    MB6   n 2   2    1  VABP NB1  VSS  VSS
    MB10  n 2   2    1  VCP  NB1  VSS  VSS
    MB12  n 5   2    4  VBN  VBN  VSS  VSS
    QN2   n 1   0.45 1  VCN  ENB  VSS  VSS
    QN3   n 1   0.45 1  VABN ENB  VSS  VSS
    QN4   n 1   0.45 1  X1   ENB  VSS  VSS
    QN10  n 1   0.45 1  VBN  ENB  VSS  VSS
    QN11  n 1   0.45 1  VCF  ENB  VSS  VSS
    QP10  p 1   0.45 1  PR   EN   VDD  VDD
}

# Devices that share one gate and one source, interleaved in one finger strip: instance, type, finger
# width, length, net of every stripe from the left, gate, ring
# Each drain stripe serves two fingers, in ABBA order (MN5/MN6, MP5/MP6, MPT1/MPT2, MP1/MP2/MB3), except in
# the mirror MB14/MB15, whose two fingers share their source.
variable strips {
    MN56  n 6 2 {VSS FN1 VSS FN2 VSS FN2 VSS FN1 VSS} A2 VSS
    MP56  p 6 2 {VDD FP1 VDD FP2 VDD FP2 VDD FP1 VDD FP1 VDD FP2 VDD FP2 VDD FP1 VDD} PB1 VDD
    MPT   p 6 2 {VDD T1 VDD T2 VDD T2 VDD T1 VDD} PB1 VDD
    MPB   p 3 2 {VDD NB1 VDD PB1 VDD VABN VDD VABN VDD PB1 VDD NB1 VDD} PB1 VDD
    MB1415 p 3 2 {PR VDD VCN} PR VDD
}

# Rows and channels, bottom to top
# A row marked up joins the channel above it, a row marked down the channel below it. Each channel
# lists its Metal3 tracks from the bottom, and nets in braces share a track. An item @X in a row starts
# the next device at X um, to keep its stubs clear of the facing row's.
variable stack {
    up      {QN7 MNT1 M2a M1a M1b M2b MNT2 QN10}
    channel {VSS INM ENB FP1 NB1 FP2 VBN {S1 T1} {S2 T2}}
    down    {RDN RDP}
    up      {QP7 M4a M3a M3b M4b QP1}
    channel {INM FN1 EN FN2 T1 T2 VDD PB1 VBN VCP}
    down    {MPT MB11 MB9}
    up      {MN56 MN7 MN8 MNF MNAB}
    channel {FN1 VCF FN2 VABN VSS A2 N A1 P FP1 VABP VCP FP2 VDD EN ENB}
    down    {QN6 MP7 MP8 MPF MPAB QP5 QP6}
    up      {MP56 QP2}
    channel {FP1 VCP FP2 VDD PB1 EN NB1 VABN VABP}
    down    {MPB QP3}
    up      {MB4 MB8 MB5}
    channel {VCF PB1 VABP Y1 VDD SX ENB EN VCN VSS}
    down    {MS1 QP4 QN2 QN11}
    up      {MB1 MB12 MN2}
    channel {X1 VBN PB1 RS VSS NB1 VABP}
    down    {RREF MN1 MB6}
    up      {MB7 MB10 MB2 MS2 MB13 MB16 MB17}
    channel {VCP VCF CX NB1 VABN SX X1 VSS VCN PR PB1 ENB VDD N EN}
    down    {@3.0 MS4 MS3 QN1 QN3 QN4 QN5 MB1415 QP10}
}

# Input groups, each centred on the input axis: first and last device
# The right half of each group is drawn mirrored, with its gate towards the axis.
variable input_groups {MNT1 MNT2 M4a M4b}
variable mirrored {M1b M2b MNT2 M3b M4b}

# INP stays off the channels: a Metal3 bar joins its two gates in each input row and its riser.
variable bar_nets {INP}

# Miller capacitors over the bias rows in the top right corner, top one first: instance, bottom plate
# Each bottom plate reaches its rail on a Metal5 tab, and both top plates reach OUTA on TopMetal1.
# Only quiet nets may run on Metal4 under a plate.
variable cap_side 23
variable cap_x 35.0
variable caps {CCP P CCN N}
variable cap_space 2.0
variable quiet {VSS VDD N P OUTA}

# Geometry state
variable cells {}
variable pins {}
variable stubs [dict create]
variable bar_pins {}
variable bar_y [dict create]
variable track_y [dict create]
variable outlines {}
variable height 0

proc grid {value} {
    return [format "%.3f" [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {kind x y} {
    set lower [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $kind]
    set upper [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $kind]
    square $lower $x $y 0.15
    square $upper $x $y 0.15
    square $kind $x $y 0.1
}

proc tag {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name FreeSans 0.3um 0 0 0 c $layer
}

proc keep {cell} {
    variable cells
    if {[lsearch -exact $cells $cell] < 0} { lappend cells $cell }
}

proc pin {net x y} {
    variable pins
    lappend pins [list $net $x $y]
}

# Read both device tables into one dictionary: type, finger width, length, stripes, gate, ring
# A resistor keeps width, length, rows and its two ends instead.
proc table {} {
    variable devices
    variable strips
    set entries [dict create]
    foreach {name type wf l nf drain gate source ring} $devices {
        if {$type eq "rppd"} {
            dict set entries $name [list rppd $wf $l $nf $drain $gate]
            continue
        }
        set stripes {}
        for {set i 0} {$i <= $nf} {incr i} { lappend stripes [expr {$i % 2 ? $source : $drain}] }
        dict set entries $name [list $type $wf $l $stripes $gate $ring]
    }
    foreach {name type wf l stripes gate ring} $strips {
        dict set entries $name [list $type $wf $l $stripes $gate $ring]
    }
    return $entries
}

# Half width and half height of a device's outline
proc outline {entry} {
    variable ring_margin
    variable guard_x
    lassign $entry type wf l stripes
    if {$type eq "rppd"} {
        set count $stripes
        set pitch [expr {$wf + 0.48}]
        return [list [expr {$l / 2.0 + 1.5}] [expr {(($count - 1) * $pitch + $wf) / 2.0 + 0.2}]]
    }
    set nf [expr {[llength $stripes] - 1}]
    set pitch [expr {$l + 0.38}]
    set margin [dict get $ring_margin $type]
    return [list [expr {$nf * $pitch / 2.0 + 0.15 + $guard_x + $margin}] [expr {$wf / 2.0 + 0.875 + $margin}]]
}

# Gap between two neighbours in a row
# PMOS wells on different nets need the wide gap, NW.b1.
proc gap {left right} {
    variable gaps
    lassign $left type_a - - - - ring_a
    lassign $right type_b - - - - ring_b
    if {$type_a ne $type_b || $type_a eq "rppd"} { return [dict get $gaps mixed] }
    if {$type_a eq "p" && $ring_a ne $ring_b} { return [dict get $gaps well] }
    return [dict get $gaps same]
}

# Draw one MOS device centred at x y and record its pins
proc mos {name entry x y} {
    variable kit
    variable guard_x
    variable mirrored
    lassign $entry type wf l stripes gate ring
    set nf [expr {[llength $stripes] - 1}]
    set side [expr {$name in $mirrored ? -1 : 1}]
    set cell [magic::gencell_makecell sg13g2::[dict get $kit $type] w $wf l $l nf $nf \
        guard 1 topc 1 botc 0 viasrc 100 viadrn 100 viagate 0 doports 0 conn_gates 1 \
        set_y_to_guard 0.6 set_x_to_guard $guard_x]
    keep $cell
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name

    # Give each stripe a pin, from the left or from the right when mirrored
    # Each contact gets extra Metal1, because a narrow finger's own is under the minimum area.
    set pitch [expr {$l + 0.38}]
    set centre [expr {$y - 0.095}]
    set i 0
    foreach net $stripes {
        set stripe [expr {$x + $side * ($i - $nf / 2.0) * $pitch}]
        rect m1 [expr {$stripe - 0.15}] [expr {$centre - 0.25}] [expr {$stripe + 0.15}] [expr {$centre + 0.1}]
        pin $net $stripe $centre
        incr i
    }

    # Bring the gate bar out beyond the last stripe
    set last [expr {$x + $side * $nf * $pitch / 2.0}]
    set gate_x [expr {$last + $side * 0.6}]
    set gate_y [expr {$centre + $wf / 2.0 + 0.22}]
    rect m1 $last [expr {$gate_y - 0.08}] [expr {$gate_x + $side * 0.15}] [expr {$gate_y + 0.08}]
    via via1 $gate_x $gate_y
    pin $gate $gate_x $gate_y

    # Tap the guard ring on the side away from the gate
    set ring_x [expr {$x - $side * ($nf * $pitch / 2.0 + 0.15 + $guard_x)}]
    via via1 $ring_x $centre
    pin $ring $ring_x $centre
}

# Draw a resistor as rows in series, turned on its side, with both ends at the right
# The end away from the channel steps out to the right, so that its stub passes clear of the heads.
proc resistor {name entry x y direction} {
    lassign $entry - wf l count first last
    if {$count % 2} { error "oma_input: $name needs an even number of rows to end at the right" }
    set cell [magic::gencell_makecell sg13g2::rppd w $wf l $l nx $count bar 0 guard 0 doports 0]
    keep $cell
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    set pitch [expr {$wf + 0.48}]
    set head [expr {$l / 2.0 + 0.24}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set end_x [expr {$x + ($k % 2 ? $head : -$head)}]
        set lower [expr {$y + ($k - ($count - 1) / 2.0) * $pitch}]
        set upper [expr {$lower + $pitch}]
        rect m1 [expr {$end_x - 0.145}] $lower [expr {$end_x + 0.145}] $upper
        rect m2 [expr {$end_x - 0.185}] $lower [expr {$end_x + 0.185}] $upper
    }
    set bottom [expr {$y - ($count - 1) / 2.0 * $pitch}]
    set top [expr {$y + ($count - 1) / 2.0 * $pitch}]
    set step [expr {$x + $head + 1.0}]
    set far [expr {$direction eq "up" ? $bottom : $top}]
    rect m2 [expr {$x + $head}] [expr {$far - 0.15}] [expr {$step + 0.15}] [expr {$far + 0.15}]
    if {$direction eq "up"} {
        pin $first $step $bottom
        pin $last [expr {$x + $head}] $top
    } else {
        pin $first [expr {$x + $head}] $bottom
        pin $last $step $top
    }
}

# Left edge of the input group that starts at first, centred on the input axis
proc group_start {entries part first} {
    variable input_axis
    variable input_groups
    set names [lrange $part [lsearch -exact $part $first] [lsearch -exact $part [dict get $input_groups $first]]]
    set span 0
    set previous ""
    foreach name $names {
        set entry [dict get $entries $name]
        if {$previous ne ""} { set span [expr {$span + [gap $previous $entry]}] }
        set span [expr {$span + 2 * [lindex [outline $entry] 0]}]
        set previous $entry
    }
    return [expr {$input_axis - $span / 2.0}]
}

# Place one row from its bottom edge and return its height
# An up row aligns its devices' tops, a down row their bottoms, so that stubs stay short.
proc place_row {names direction bottom} {
    variable cell_width
    variable keep_out
    variable input_groups
    variable outlines
    variable pins
    set entries [table]
    set height 0
    foreach name [lsearch -all -inline -not -glob $names @*] {
        set height [expr {max($height, 2 * [lindex [outline [dict get $entries $name]] 1])}]
    }
    set pins {}
    set x $keep_out
    set previous ""
    foreach name $names {
        if {[string index $name 0] eq "@"} {
            set start [string range $name 1 end]
            if {$start < $x} { error "oma_input: row {$names} reaches $start um already" }
            set x $start
            set previous ""
            continue
        }
        set entry [dict get $entries $name]
        if {$previous ne ""} { set x [expr {$x + [gap $previous $entry]}] }
        if {[dict exists $input_groups $name]} {
            set start [group_start $entries $names $name]
            if {$start < $x} { error "oma_input: group from $name starts at $start um, before $x um" }
            set x $start
        }
        lassign [outline $entry] half_x half_y
        set cx [expr {$x + $half_x}]
        set cy [expr {$direction eq "up" ? $bottom + $height - $half_y : $bottom + $half_y}]
        if {[lindex $entry 0] eq "rppd"} {
            resistor $name $entry $cx $cy $direction
        } else {
            mos $name $entry $cx $cy
        }
        lappend outlines [list $name [expr {$cx - $half_x}] [expr {$cy - $half_y}] \
            [expr {$cx + $half_x}] [expr {$cy + $half_y}]]
        set x [expr {$cx + $half_x}]
        set previous $entry
    }
    if {$x > $cell_width - $keep_out} {
        error "oma_input: row {$names} ends at [grid $x] um, past [expr {$cell_width - $keep_out}] um"
    }
    puts "oma_input: row {$names} at [grid $bottom] um, [grid $height] um tall, ends at [grid $x] um"
    return $height
}

# Walk the stack: place rows, give each channel its tracks, and file each row's pins with its channel
proc place_stack {} {
    variable stack
    variable row_space
    variable channel_margin
    variable track_pitch
    variable track_width
    variable track_y
    variable stubs
    variable pins
    variable bar_nets
    variable bar_pins
    variable height
    set y $row_space
    set channel 0
    set waiting {}
    set last ""
    foreach {kind body} $stack {
        if {$kind eq "channel"} {
            set first [expr {$y + $channel_margin + $track_width / 2.0}]
            set k 0
            foreach track $body {
                foreach net $track { dict lappend track_y $channel $net [expr {$first + $k * $track_pitch}] }
                incr k
            }
            foreach item $waiting { dict lappend stubs $channel $item }
            set waiting {}
            set y [expr {$first + ($k - 1) * $track_pitch + $track_width / 2.0 + $channel_margin}]
            puts "oma_input: channel $channel, $k tracks, top at [grid $y] um"
            incr channel
            set last channel
            continue
        }
        set direction $kind
        set names $body
        if {$last eq "row"} { set y [expr {$y + $row_space}] }
        set y [expr {$y + [place_row $names $direction $y]}]
        set kept {}
        foreach item $pins {
            if {[lindex $item 0] in $bar_nets} {
                lappend bar_pins $item
            } else {
                lappend kept [list {*}$item $direction]
            }
        }
        if {$direction eq "up"} {
            set waiting [concat $waiting $kept]
        } else {
            foreach item $kept { dict lappend stubs [expr {$channel - 1}] $item }
        }
        set last row
    }
    set height [grid [expr {ceil(($y + $row_space / 2.0) * 10) / 10.0}]]
}

proc rail_x {net} {
    variable rails
    foreach {name x width} $rails {
        if {$name eq $net} { return $x }
    }
    return ""
}

proc riser_xs {net} {
    variable risers
    set xs {}
    foreach {name x} $risers {
        if {$name eq $net} { lappend xs $x }
    }
    return $xs
}

# Draw every channel: tracks over their pins and rails, then the Metal2 stubs
proc draw_channels {} {
    variable track_y
    variable stubs
    variable track_width
    variable pin_width
    set w [expr {$track_width / 2.0}]
    set p [expr {$pin_width / 2.0}]
    dict for {channel nets} $track_y {
        set items [expr {[dict exists $stubs $channel] ? [dict get $stubs $channel] : {}}]
        set spans [dict create]
        foreach {net y} $nets {
            set xs {}
            foreach item $items {
                if {[lindex $item 0] eq $net} { lappend xs [lindex $item 1] }
            }
            lappend xs {*}[riser_xs $net] {*}[rail_x $net]
            if {[llength $xs] < 2} { error "oma_input: $net has [llength $xs] ends in channel $channel" }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $w}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $w}]
            dict for {other span} $spans {
                lassign $span ox1 ox2 oy
                if {$oy == $y && $x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3} {
                    error "oma_input: $net and $other overlap on their shared track in channel $channel"
                }
            }
            dict set spans $net [list $x1 $x2 $y]
            rect m3 $x1 [expr {$y - $w}] $x2 [expr {$y + $w}]
        }
        # Stubs of one net that meet a track close together share one via and are bridged on Metal2
        set ends [dict create]
        foreach item $items {
            lassign $item net x y0
            if {![dict exists $nets $net]} { error "oma_input: $net has no track in channel $channel" }
            set y [dict get $nets $net]
            rect m2 [expr {$x - $p}] [expr {min($y0, $y) - $p}] [expr {$x + $p}] [expr {max($y0, $y) + $p}]
            dict lappend ends $net $x
        }
        dict for {net xs} $ends {
            set y [dict get $nets $net]
            set previous ""
            foreach x [lsort -real -unique $xs] {
                if {$previous ne "" && $x - $previous < 0.6} {
                    rect m2 $previous [expr {$y - $p}] $x [expr {$y + $p}]
                }
                if {$previous eq "" || $x - $previous >= 0.45} {
                    via via2 $x $y
                    set previous $x
                }
            }
        }
    }
}

# Stop where two stubs of different nets would touch
proc check_stubs {} {
    variable stubs
    variable track_y
    variable pin_width
    set clear [expr {$pin_width + 0.21}]
    set crossings {}
    dict for {channel items} $stubs {
        set nets [dict get $track_y $channel]
        set spans {}
        foreach item $items {
            lassign $item net x y0
            if {![dict exists $nets $net]} { error "oma_input: $net has no track in channel $channel" }
            set y [dict get $nets $net]
            lappend spans [list $net $x [expr {min($y0, $y)}] [expr {max($y0, $y)}]]
        }
        set count [llength $spans]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $spans $i] net_a x_a low_a high_a
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $spans $j] net_b x_b low_b high_b
                if {$net_a eq $net_b || abs($x_a - $x_b) >= $clear} { continue }
                if {$low_a < $high_b + $clear && $low_b < $high_a + $clear} {
                    lappend crossings "$net_a and $net_b at x [grid $x_a] um in channel $channel"
                }
            }
        }
    }
    if {[llength $crossings]} { error "oma_input: stubs cross: [join $crossings {; }]" }
}

# Join the INP gates of each input row and the INP riser by a Metal3 bar at the gates' height
# Each pin's Metal2 is widened, because a lone via pad is under the minimum area.
proc draw_bars {} {
    variable bar_pins
    variable bar_y
    variable pin_width
    set p [expr {$pin_width / 2.0}]
    set rows [dict create]
    foreach item $bar_pins {
        lassign $item net x y
        dict lappend rows "$net $y" $x
    }
    dict for {key xs} $rows {
        lassign $key net y
        foreach x $xs {
            square m2 $x $y 0.2
            via via2 $x $y
        }
        lappend xs {*}[riser_xs $net]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - $p}] [expr {$y - $p}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $p}] [expr {$y + $p}]
        dict lappend bar_y $net $y
    }
}

# Heights where a net meets its Metal4: its tracks and bars
proc joins {net} {
    variable track_y
    variable bar_y
    set ys {}
    dict for {channel nets} $track_y {
        if {[dict exists $nets $net]} { lappend ys [dict get $nets $net] }
    }
    if {[dict exists $bar_y $net]} { lappend ys {*}[dict get $bar_y $net] }
    return $ys
}

# Draw the interface rails over the full height, with a via at every track of their net
proc draw_rails {} {
    variable rails
    variable height
    foreach {net x width} $rails {
        rect m4 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] $height
        foreach y [joins $net] { via via3 $x $y }
        tag $net m4 $x 0.15
        tag $net m4 $x [expr {$height - 0.15}]
    }
}

# Draw each riser from its lowest join to its highest, or from the bottom edge for the inputs
proc draw_risers {} {
    variable risers
    variable bottom_nets
    variable riser_width
    variable input_width
    set rises [dict create]
    foreach {net x} $risers {
        set ys [joins $net]
        set width $riser_width
        if {$net in $bottom_nets} {
            lappend ys 0
            set width $input_width
        }
        if {[llength $ys] < 2} { error "oma_input: riser $net joins [llength $ys] tracks" }
        set low [tcl::mathfunc::min {*}$ys]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        if {$low > 0} { set low [expr {$low - 0.15}] }
        rect m4 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
        foreach y $ys {
            if {$y > 0} { via via3 $x $y }
        }
        if {$net in $bottom_nets} {
            tag $net m4 $x 0.15
            puts "oma_input: $net leaves at the bottom edge on Metal4 at x $x um, [grid $width] um wide, up to [grid $high] um"
        }
        dict set rises "$net $x" [list $low $high]
    }
    return $rises
}

# Place the Miller capacitors in the top right corner and join their plates
proc draw_caps {rises} {
    variable caps
    variable cap_side
    variable cap_x
    variable cap_space
    variable height
    variable quiet
    variable riser_width
    set plate [expr {$cap_side / 2.0 + 0.6}]
    set cap_y [expr {$height - 0.3 - $plate}]
    foreach {name net} $caps {
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side doports 0]
        keep $cell
        box values 0 0 0 0
        getcell $cell child 0 0 parent [grid $cap_x]um [grid $cap_y]um
        identify $name
        set left [expr {$cap_x - $plate}]
        puts "oma_input: $name at ([grid $cap_x], [grid $cap_y]) um"

        # Keep every noisy riser out from under the plate
        dict for {key span} $rises {
            lassign $key riser x
            lassign $span low high
            if {$riser in $quiet} { continue }
            set half [expr {$riser_width / 2.0 + 0.5}]
            if {$x + $half > $left && $x - $half < $cap_x + $plate &&
                    $high > $cap_y - $plate - 0.5 && $low < $cap_y + $plate + 0.5} {
                error "oma_input: riser $riser at x $x um runs under $name"
            }
        }

        # Take the bottom plate to its rail on a Metal5 tab below the top plate's tab
        set rail [rail_x $net]
        set tab_y [expr {$cap_y - $plate + 3.0}]
        rect m5 [expr {$rail - 0.5}] [expr {$tab_y - 0.5}] [expr {$left + 1.0}] [expr {$tab_y + 0.5}]
        via via4 $rail $tab_y

        # Take the top plate to the OUTA rail on TopMetal1
        set outa [rail_x OUTA]
        set top_y [expr {$cap_y + $plate - 3.0}]
        rect m6 [expr {$outa - 1.0}] [expr {$top_y - 1.0}] [expr {$left + 2.0}] [expr {$top_y + 1.0}]
        rect via5 [expr {$outa - 0.5}] [expr {$top_y - 0.5}] [expr {$outa + 0.5}] [expr {$top_y + 0.5}]
        rect m5 [expr {$outa - 0.7}] [expr {$top_y - 0.7}] [expr {$outa + 0.7}] [expr {$top_y + 0.7}]
        via via4 $outa $top_y
        set cap_y [expr {$cap_y - 2 * $plate - $cap_space}]
    }
}

# Label every inner net on its first track
proc label_nets {} {
    variable track_y
    variable stubs
    set done {}
    dict for {channel nets} $track_y {
        foreach {net y} $nets {
            if {$net in $done || [rail_x $net] ne ""} { continue }
            foreach item [dict get $stubs $channel] {
                if {[lindex $item 0] eq $net} {
                    tag $net m3 [lindex $item 1] $y
                    lappend done $net
                    break
                }
            }
        }
    }
}

# Stop on a device outside the cell's keep-out edge
proc check_outlines {} {
    variable outlines
    variable cell_width
    variable keep_out
    variable height
    foreach item $outlines {
        lassign $item name x1 y1 x2 y2
        if {$x1 < $keep_out - 0.001 || $x2 > $cell_width - $keep_out + 0.001 || $y1 < 0 || $y2 > $height} {
            error "oma_input: $name reaches outside the cell"
        }
    }
}

}

# Draw the cell
if {[catch {namespace eval oma_input {
    # Remove an old oma_input.mag first, because load would add to it
    foreach stale [glob -nocomplain oma_input.mag] { file delete $stale }
    load oma_input
    box values 0 0 0 0
    snap internal
    puts "oma_input: placing devices"
    place_stack
    check_outlines
    check_stubs
    puts "oma_input: drawing tracks, rails and capacitors"
    draw_channels
    draw_bars
    draw_rails
    draw_caps [draw_risers]
    label_nets
    select top cell
    set units [units]
    units microns
    puts "oma_input: cell spans [box values] um, height $height um"
    units {*}$units
    select clear
    save oma_input
    writeall force oma_input {*}$cells
}} message]} {
    puts "oma_input: failed: $::errorInfo"
    if {$oma_input_alone} { quit -noprompt }
    error $message
}

if {$oma_input_alone} {
    gds write oma_input.gds
    puts "oma_input: wrote [pwd]/oma_input.gds"
    quit -noprompt
} elseif {$oma_input_caller ne "(UNNAMED)"} {
    load $oma_input_caller
}
