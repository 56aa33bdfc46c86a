# DEVICE SIZES
# Total width, length and fingers of each device, as in the schematic.
set size(MRST)  {2.5  0.15 1}
set size(MSRC1) {4    0.25 1}
set size(MSRC2) {4    0.25 1}
set size(MPRE)  {2    0.15 1}
set size(MTP)   {0.42 0.5  1}
set size(MTN)   {4    0.25 1}
set size(MTR)   {0.42 0.15 1}
set size(MWP1)  {0.84 0.15 1}
set size(MWP2)  {0.84 0.15 1}
set size(MWN1)  {0.84 0.15 1}
set size(MWN2)  {0.84 0.15 1}
set size(MRIP)  {0.84 0.15 1}
set size(MRIN)  {0.42 0.15 1}
set size(MSP1)  {0.84 0.15 1}
set size(MSP2)  {0.84 0.15 1}
set size(MSN1)  {0.84 0.15 1}
set size(MSN2)  {0.84 0.15 1}
set size(MCP1)  {0.84 0.15 1}
set size(MCP2)  {0.84 0.15 1}
set size(MCN1)  {0.84 0.15 1}
set size(MCN2)  {0.84 0.15 1}
set size(MBP1)  {0.84 0.15 1}
set size(MBP2)  {0.84 0.15 1}
set size(MBN1)  {0.84 0.15 1}
set size(MBN2)  {0.84 0.15 1}
set size(M21)   {1.5  0.15 1}
set size(M22)   {0.75 0.15 1}
set size(M23)   {4    0.15 1}
set size(M24)   {2    0.15 1}
set size(M7)    {0.84 0.15 1}
set size(M8)    {0.84 0.15 1}
set size(M9)    {0.84 0.15 1}
set size(M10)   {0.84 0.15 1}
set size(M5)    {2    0.15 1}
set size(M6)    {2    0.15 1}
set size(M3)    {3.4  0.15 1}
set size(M4)    {3.4  0.15 1}
set size(M1A)   {2.25 0.45 1}
set size(M2A)   {2.25 0.45 1}
set size(M2B)   {2.25 0.45 1}
set size(M1B)   {2.25 0.45 1}
set size(M0)    {3    0.15 2}
set size(M25)   {2.1  0.45 1}
set size(M26)   {2.1  0.45 1}
set size(M11)   {2    0.15 1}
set size(M12)   {2    0.15 1}
set size(M13)   {1.5  0.15 1}
set size(M14)   {1.5  0.15 1}
set size(M15)   {2    0.15 1}
set size(M16)   {2    0.15 1}
set size(M17)   {1.5  0.15 1}
set size(M18)   {1.5  0.15 1}
set size(M19)   {3    0.15 1}
set size(M20)   {1.5  0.15 1}
set size(DUMMYL) $size(M1A)
set size(DUMMYR) $size(M1A)

# CONNECTIONS
# Model, drain, gate, source and body. Nets of ml_ctrl are in lower case where the schematic has them so.
array set device {
    MRST  {nfet ML RST VSS VSS}
    MSRC1 {pfet src VBP VDD VDD}
    MSRC2 {pfet src VBP VDD VDD}
    MPRE  {pfet ML swb src VDD}
    MTP   {pfet TRIP ML VDD VDD}
    MTN   {nfet TRIP ML VSS VSS}
    MTR   {pfet TRIP clrb VDD VDD}
    MWP1  {pfet swb PRE VDD VDD}
    MWP2  {pfet swb cutb VDD VDD}
    MWN1  {nfet swb PRE nw VSS}
    MWN2  {nfet nw cutb VSS VSS}
    MRIP  {pfet clrb RST VDD VDD}
    MRIN  {nfet clrb RST VSS VSS}
    MSP1  {pfet setb PREDICT VDD VDD}
    MSP2  {pfet setb TRIP VDD VDD}
    MSN1  {nfet setb PREDICT ns VSS}
    MSN2  {nfet ns TRIP VSS VSS}
    MCP1  {pfet cut setb VDD VDD}
    MCP2  {pfet cut cutb VDD VDD}
    MCN1  {nfet cut setb nc VSS}
    MCN2  {nfet nc cutb VSS VSS}
    MBP1  {pfet cutb PREDICT VDD VDD}
    MBP2  {pfet cutb cut VDD VDD}
    MBN1  {nfet cutb PREDICT nd VSS}
    MBN2  {nfet nd cut VSS VSS}
    M21   {pfet SAE_B SAE VDD VDD}
    M22   {nfet SAE_B SAE VSS VSS}
    M23   {pfet SAE_LOCAL SAE_B VDD VDD}
    M24   {nfet SAE_LOCAL SAE_B VSS VSS}
    M7    {pfet DP SAE_LOCAL VDD VDD}
    M9    {pfet SETB SAE_LOCAL VDD VDD}
    M5    {pfet SETB RESETB VDD VDD}
    M6    {pfet RESETB SETB VDD VDD}
    M10   {pfet RESETB SAE_LOCAL VDD VDD}
    M8    {pfet DN SAE_LOCAL VDD VDD}
    M3    {nfet SETB RESETB DP VSS}
    M4    {nfet RESETB SETB DN VSS}
    M1A   {lvt DP ML TAIL VSS}
    M2A   {lvt DN VREF TAIL VSS}
    M2B   {lvt DN VREF TAIL VSS}
    M1B   {lvt DP ML TAIL VSS}
    M0    {nfet TAIL SAE_LOCAL VSS VSS}
    M25   {lvt ML SAE_LOCAL ML VSS}
    M26   {lvt VREF SAE_LOCAL VREF VSS}
    M11   {pfet MATCH_Q SETB VDD VDD}
    M12   {pfet MATCH_Q MATCH_QB VDD VDD}
    M13   {nfet MATCH_Q MATCH_QB SETB_LOW VSS}
    M14   {nfet SETB_LOW SETB VSS VSS}
    M15   {pfet MATCH_QB RESETB VDD VDD}
    M16   {pfet MATCH_QB MATCH_Q VDD VDD}
    M17   {nfet MATCH_QB MATCH_Q RESETB_LOW VSS}
    M18   {nfet RESETB_LOW RESETB VSS VSS}
    M19   {pfet MATCH MATCH_QB VDD VDD}
    M20   {nfet MATCH MATCH_QB VSS VSS}
    DUMMYL {lvt VSS VSS VSS VSS}
    DUMMYR {lvt VSS VSS VSS VSS}
}
set model(nfet) sky130_fd_pr__nfet_01v8
set model(pfet) sky130_fd_pr__pfet_01v8
set model(lvt)  sky130_fd_pr__nfet_01v8_lvt

# PLACEMENT
# Two rows, nfets below and pfets above, west to east from the array side in columns split at "||"
# and groups split at "|". Each row is centred in its column, so that a cluster's pfets sit over its
# nfets. A name listed twice gets half of its fingers at each place, and a name marked "*" is drawn
# mirrored, with its drain to the east. The line controller sits at the array edge and the sense
# amplifier right after it, so that ML stays short.
#
# The cross-coupled nfets M3 and M4 are drawn in common centroid in a column of their own under M5
# and M6, next to the SR latch, because at the two ends of the input pair they made SETB and RESETB
# run its whole width in every channel. M2A and M1B are mirrored so that no drain of the pair faces
# a TAIL contact. With every drain to the west, DN had TAIL on both sides and DP a dummy, and the
# offset bench centred at -15 mV.
set row(lower) {
    MRIN MRST MTN
    ||
    M22 M24 | M0 M25 DUMMYL M1A M2A* M2B M1B* DUMMYR* M26* M0*
    ||
    M3 M4 M4* M3*
    ||
    M14 M13 M17 M18 M20
    ||
    MSN2 MSN1 MCN1 MCN2 MBN1 MBN2 MWN2 MWN1
}
set row(upper) {
    MRIP MTR MSRC1 MPRE MSRC2 MTP
    ||
    M21 M23 | M7 M8*
    ||
    M9 M5 M6* M10*
    ||
    M11 M12 M16 M15 M19
    ||
    MSP2 MSP1 MCP1 MCP2 MBP1 MBP2 MWP2 MWP1
}
set rows {lower upper}
set centre {M2A M2B}

# Ports in the schematic's order, and the nets that run straight across the slice on metal4.
set ports {ML VREF VBP RST PRE PREDICT SAE MATCH TRIP VDD VSS}
set bus {VSS VDD VREF VBP RST PRE PREDICT SAE}

# Channels, bottom to top: below the lower row, above it, below the upper row and above it. Gates and
# rings go to the channel above their row, diffusions to the one below.
set channels {c0 c1 c2 c3}
set channel_of(lower,gate) c1
set channel_of(lower,diffusion) c0
set channel_of(upper,gate) c3
set channel_of(upper,diffusion) c2

# Track order in each channel: the sense amplifier's nets nearest the rows, so that their stubs stay
# short, and the nets that run the length of the slice farthest out, with one neighbour only.
set inner {SETB RESETB DP DN SAE_LOCAL SAE_B MATCH_Q MATCH_QB TAIL}
set outer {VDD TRIP swb}

# Widest finger drawn; a wider device is split into parallel fingers.
set widest 2.3

# GRID
# Units are um. Tracks are 0.34 um wide metal3 at its minimum pitch, risers 0.34 um wide metal4.
set track_pitch 0.64
set riser_pitch 0.7
set group_gap 0.6
set finger_gap 0.3
set edge 0.4

# Cells left from an earlier run would be read back in place of the new ones.
file delete -force build/layout
file mkdir build/layout
cd build/layout

proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Rectangles of one saved cell, by layer, in um.
proc read_mag {cell} {
    set channel [open $cell.mag r]
    set layer ""
    set rects [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $channel
    return $rects
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# Terminal contacts of a one-finger device: the gate contact, the two diffusion contacts west to east,
# the top side of the guard ring where there is one, the outline, and the body that sets the spacing
# to the next finger (the diffusion, or the whole outline of a ringed device).
proc terminals {cell guard} {
    set rects [read_mag $cell]
    set gate {}
    set diffusion {}
    set ring {}
    set contacts {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $rects $layer]} {
            lappend contacts {*}[dict get $rects $layer]
        }
    }
    foreach via [dict get $rects viali] {
        foreach poly [dict get $rects polycont] {
            if {[overlaps $via $poly]} {
                set gate $via
            }
        }
        foreach contact $contacts {
            if {[overlaps $via $contact]} {
                lappend diffusion $via
            }
        }
    }
    set diffusion [lsort -real -index 0 $diffusion]
    set top -1e9
    foreach via [dict get $rects viali] {
        set top [expr {max($top, [lindex $via 3])}]
    }
    set left 1e9
    set right -1e9
    foreach via [dict get $rects viali] {
        if {$guard && [lindex $via 3] == $top} {
            set left [expr {min($left, [lindex $via 0])}]
            set right [expr {max($right, [lindex $via 2])}]
            set ring [list $left [lindex $via 1] $right $top]
        }
    }
    set body {1e9 -1e9}
    foreach layer {ndiff pdiff} {
        if {[dict exists $rects $layer]} {
            foreach r [dict get $rects $layer] {
                set body [list [expr {min([lindex $body 0], [lindex $r 0])}] \
                    [expr {max([lindex $body 1], [lindex $r 2])}]]
            }
        }
    }
    set outline {1e9 1e9 -1e9 -1e9}
    dict for {layer list} $rects {
        if {$layer eq "checkpaint"} {
            continue
        }
        foreach r $list {
            lassign $outline x1 y1 x2 y2
            set outline [list [expr {min($x1, [lindex $r 0])}] [expr {min($y1, [lindex $r 1])}] \
                [expr {max($x2, [lindex $r 2])}] [expr {max($y2, [lindex $r 3])}]]
        }
    }
    if {$gate eq "" || [llength $diffusion] != 2 || ($guard && $ring eq "")} {
        error "cell $cell: gate, two diffusion contacts and a ring top were expected"
    }
    if {$guard} {
        set body [list [lindex $outline 0] [lindex $outline 2]]
    }
    return [dict create gate $gate drain [lindex $diffusion 0] source [lindex $diffusion 1] \
        ring $ring outline $outline body $body]
}

# DEVICE CELLS
set cells [dict create]
proc device_cell {kind width length guard} {
    global model cells
    set key "$kind $width $length $guard"
    if {![dict exists $cells $key]} {
        set generated [magic::gencell_makecell sky130::$model($kind) w $width l $length nf 1 \
            guard $guard topc 1 botc 0 viagt 100]

        # The generator can hand out one name for two parameter sets, and the later cell would then
        # replace the earlier one, so each is renamed after its own parameters at once.
        set cell [string map {. p} "ml_slice_${kind}_w${width}_l${length}_g$guard"]
        load $generated
        cellname rename $generated $cell
        save $cell
        dict set cells $key [list $cell [terminals $cell $guard]]
    }
    return [dict get $cells $key]
}

# Fingers of each device, shared out over the places where the rows name it.
set places [dict create]
foreach r $rows {
    foreach name $row($r) {
        if {$name ni {| ||}} {
            dict incr places [string trimright $name *]
        }
    }
}
foreach name [array names device] {
    if {![dict exists $places $name]} {
        error "device $name is not placed"
    }
    lassign $size($name) width length fingers
    set count [expr {$fingers * int(ceil(double($width) / $fingers / $widest - 1e-9))}]
    if {$count % [dict get $places $name] != 0} {
        error "device $name: $count fingers do not share out over [dict get $places $name] places"
    }
    set finger_width [expr {round(double($width) / $count * 200) / 200.0}]
    if {abs($finger_width * $count - $width) > 0.001} {
        error "device $name: width $width does not split into $count fingers on the grid"
    }
    set per_place($name) [expr {$count / [dict get $places $name]}]
    set finger_size($name) [list $finger_width $length]
}

# Only the first and last finger of each group get a guard ring, which ties the substrate or the
# group's nwell for all of them. Columns are lists of groups.
foreach r $rows {
    set columns($r) {}
    set column {}
    set group {}
    foreach name [concat $row($r) ||] {
        if {$name in {| ||}} {
            set last [expr {[llength $group] - 1}]
            set i 0
            set members {}
            foreach item $group {
                lappend members [list {*}$item [expr {$i == 0 || $i == $last}]]
                set device_name [lindex $item 0]
                device_cell [lindex $device($device_name) 0] {*}$finger_size($device_name) \
                    [expr {$i == 0 || $i == $last}]
                incr i
            }
            lappend column $members
            set group {}
            if {$name eq "||"} {
                lappend columns($r) $column
                set column {}
            }
            continue
        }
        set mirror [expr {[string index $name end] eq "*"}]
        set name [string trimright $name *]
        for {set k 0} {$k < $per_place($name)} {incr k} {
            lappend group [list $name $k $mirror]
        }
    }
}
if {[llength $columns(lower)] != [llength $columns(upper)]} {
    error "the two rows have different numbers of columns"
}

load ml_slice
box values 0 0 0 0

# Terminals of a device drawn mirrored east to west.
proc mirror_pins {pins} {
    set mirrored [dict create]
    dict for {key rect} $pins {
        switch [llength $rect] {
            4 {
                lassign $rect x1 y1 x2 y2
                set rect [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
            }
            2 {
                lassign $rect x1 x2
                set rect [list [expr {-$x2}] [expr {-$x1}]]
            }
        }
        dict set mirrored $key $rect
    }
    return $mirrored
}

proc device_pins {name mirror guard} {
    global device finger_size
    lassign [device_cell [lindex $device($name) 0] {*}$finger_size($name) $guard] cell pins
    if {$mirror} {
        set pins [mirror_pins $pins]
    }
    return [list $cell $pins]
}

# Width of a list of groups, and the body offsets of its fingers from its west end.
proc lay_out {groups} {
    global device finger_size finger_gap group_gap
    set x 0
    set offsets {}
    set first_group 1
    foreach members $groups {
        if {!$first_group} {
            set x [expr {$x + $group_gap}]
        }
        set first_group 0
        set first 1
        foreach item $members {
            lassign $item name k mirror guard
            if {!$first} {
                set x [expr {$x + $finger_gap}]
            }
            set first 0
            lassign [device_pins $name $mirror $guard] cell pins
            lassign [dict get $pins body] bx1 bx2
            lappend offsets [list $item $x [expr {$x - $bx1}]]
            set x [expr {$x + $bx2 - $bx1}]
        }
    }
    return [list $x $offsets]
}

# ROWS
# Instances: name, kind, row, x of the origin, terminals, drain, gate, source and body nets, cell and
# whether it is mirrored.
set x [expr {$edge + 0.6}]
set instances {}
set used [dict create]
foreach column_lower $columns(lower) column_upper $columns(upper) {
    set layouts [dict create lower [lay_out $column_lower] upper [lay_out $column_upper]]
    set width [expr {max([lindex [dict get $layouts lower] 0], [lindex [dict get $layouts upper] 0])}]
    foreach r $rows {
        lassign [dict get $layouts $r] row_width offsets
        set start [expr {$x + ($width - $row_width) / 2}]
        foreach entry $offsets {
            lassign $entry item body_x origin
            lassign $item name k mirror guard
            lassign $device($name) kind drain gate source body
            lassign [device_pins $name $mirror $guard] cell pins
            dict incr used $name
            set index [dict get $used $name]
            set instance X$name
            if {$index > 1 || $per_place($name) > 1 || [dict get $places $name] > 1} {
                set instance X${name}_$index
            }
            lappend instances [list $instance $kind $r [expr {$start + $origin}] $pins $drain $gate $source \
                $body $cell $mirror]
            if {$name eq [lindex $centre 1] && $k == 0} {
                set centre_x [expr {$start + $body_x - $finger_gap / 2}]
            }
        }
    }
    set x [expr {$x + $width + $group_gap}]
}
set row_right [expr {$x - $group_gap + 0.2}]

# Outline of each row in its own frame.
foreach r $rows {
    set row_top($r) -1e9
    set row_bottom($r) 1e9
}
foreach item $instances {
    lassign $item instance kind r origin pins
    lassign [dict get $pins outline] ox1 oy1 ox2 oy2
    set row_top($r) [expr {max($row_top($r), $oy2)}]
    set row_bottom($r) [expr {min($row_bottom($r), $oy1)}]
}

# Stubs: channel, net, x, the y where the stub leaves its via1 in the row's frame, row, and whether the
# via1 is drawn upright.
set stubs {}
foreach item $instances {
    lassign $item instance kind r origin pins drain gate source body
    lassign [dict get $pins gate] gx1 gy1 gx2 gy2
    lappend stubs [list $channel_of($r,gate) $gate [expr {$origin + ($gx1 + $gx2) / 2}] \
        [expr {($gy1 + $gy2) / 2}] $r 0]
    if {[dict get $pins ring] ne ""} {
        lassign [dict get $pins ring] rx1 ry1 rx2 ry2
        lappend stubs [list $channel_of($r,gate) $body [expr {$origin + $rx1 + 0.13}] \
            [expr {($ry1 + $ry2) / 2}] $r 0]
    }
    foreach terminal {drain source} net [list $drain $source] {
        lassign [dict get $pins $terminal] cx1 cy1 cx2 cy2
        lappend stubs [list $channel_of($r,diffusion) $net [expr {$origin + ($cx1 + $cx2) / 2}] \
            [expr {$cy1 + 0.10}] $r 1]
    }
}

# METAL4 LINES
# Bus lines run the full height, the others join a net's tracks in its channels. Each takes the free
# slot nearest the point that adds the least track length, and VSS the one nearest the axis of the
# input pair. Bus lines keep two empty slots to either side and risers one, because RST and PRE side
# by side coupled by 4.9 fF in each slice.
foreach c $channels {
    set spread($c) [dict create]
}

# TRIP runs the width of the slice in the bottom channel, out to its pin. Its pins in the other
# channels go to short pieces of track, each on its own metal4 strap down to that spine, because one
# riser between the line controller and the predict latch drew three more tracks across the slice
# and gave TRIP 31 fF.
set spine(TRIP) c0
set strap_span 10
foreach net [array names spine] {
    set pieces [dict create]
    foreach c $channels {
        if {$c eq $spine($net)} {
            continue
        }
        set xs {}
        foreach stub $stubs {
            if {[lindex $stub 0] eq $c && [lindex $stub 1] eq $net} {
                lappend xs [lindex $stub 2]
            }
        }
        set start ""
        set count 0
        foreach x [lsort -real $xs] {
            if {$start eq "" || $x - $start > $strap_span} {
                set start $x
                incr count
            }
            dict set pieces $c $x $net/$c/$count
        }
    }
    set renamed {}
    foreach stub $stubs {
        lassign $stub c name sx
        if {$name eq $net && [dict exists $pieces $c $sx]} {
            lset stub 1 [dict get $pieces $c $sx]
        }
        lappend renamed $stub
    }
    set stubs $renamed
}
foreach stub $stubs {
    lassign $stub c net sx
    dict lappend spread($c) $net $sx
}
set line_x [dict create]
set taken {}
proc take_slot {middle clearance} {
    global taken riser_pitch edge
    set slot [expr {max(0, round(($middle - $edge - 0.17) / $riser_pitch))}]
    for {set offset 0} {1} {incr offset} {
        foreach trial [list [expr {$slot + $offset}] [expr {$slot - $offset}]] {
            if {$trial < 0} {
                continue
            }
            set free 1
            foreach entry $taken {
                lassign $entry other reach
                if {abs($trial - $other) <= max($reach, $clearance)} {
                    set free 0
                    break
                }
            }
            if {$free} {
                lappend taken [list $trial $clearance]
                return [expr {$edge + 0.17 + $trial * $riser_pitch}]
            }
        }
    }
}
dict set line_x VSS [take_slot $centre_x 2]
set candidates {}
set nets {}
foreach c $channels {
    lappend nets {*}[dict keys $spread($c)]
}
foreach net [lsort -unique $nets] {
    set ends {}
    foreach c $channels {
        if {[dict exists $spread($c) $net]} {
            set xs [dict get $spread($c) $net]
            lappend ends [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
    }
    if {$net eq "VSS" || ([llength $ends] < 4 && $net ni $bus && ![string match */* $net])} {
        continue
    }

    # The median of the track ends adds the least track length for the riser.
    set ends [lsort -real $ends]
    set half [expr {[llength $ends] / 2}]
    lappend candidates [list $net [expr {([lindex $ends [expr {$half - 1}]] + [lindex $ends $half]) / 2}]]
}
foreach pass {bus risers} {
    foreach candidate [lsort -real -index 1 $candidates] {
        lassign $candidate net middle
        if {($net in $bus) == ($pass eq "bus")} {
            dict set line_x $net [take_slot $middle [expr {$pass eq "bus" ? 2 : 1}]]
        }
    }
}
set last 0
foreach entry $taken {
    set last [expr {max($last, [lindex $entry 0])}]
}
set cell_right [expr {max($row_right, $edge + 0.34 + $last * $riser_pitch) + $edge}]

# TRACKS
# Nets are packed onto metal3 tracks in the order above, each on the nearest track where it fits. ML
# reaches the west edge, facing the array, and MATCH and TRIP the east edge. A track with one pin is
# drawn 0.8 um long for metal3's minimum area.
set track_number [dict create]
set track_span [dict create]
set edge_nets [dict create]
foreach c $channels {
    set spans [dict create]
    dict for {net xs} $spread($c) {
        if {[dict exists $line_x $net]} {
            lappend xs [dict get $line_x $net]
        }
        if {[info exists spine($net)] && $spine($net) eq $c} {
            lappend xs {*}[dict values [dict filter $line_x key $net/*]]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.3, $x1 + 0.8)}]
        if {$net eq "ML" && ![dict exists $edge_nets ML]} {
            set x1 0
            dict set edge_nets ML $c
        }
        if {$net in {MATCH TRIP} && ![dict exists $edge_nets $net]} {
            set x2 $cell_right
            dict set edge_nets $net $c
        }
        dict set spans $net [list $x1 $x2]
    }
    set ordered {}
    dict for {net span} $spans {
        set class 1
        if {$net in $inner} {
            set class 0
        } elseif {$net in $outer} {
            set class 2
        }
        lappend ordered [list $net $class {*}$span]
    }
    set ordered [lsort -real -index 2 $ordered]
    set ordered [lsort -integer -index 1 $ordered]
    set assigned {}
    set occupied {}
    set floor 0
    set previous_class 0
    foreach entry $ordered {
        lassign $entry net class x1 x2
        if {$class == 2 && $previous_class < 2} {
            set floor [llength $occupied]
        }
        set previous_class $class
        for {set t $floor} {1} {incr t} {
            if {$t == [llength $occupied]} {
                lappend occupied {}
            }
            set free 1
            foreach span [lindex $occupied $t] {
                lassign $span o1 o2
                if {$x1 < $o2 + 0.4 && $o1 < $x2 + 0.4} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
        }
        lset occupied $t [concat [lindex $occupied $t] [list [list $x1 $x2]]]
        lappend assigned [list $net $t $x1 $x2]
    }
    set tracks($c) [llength $occupied]
    foreach entry $assigned {
        lassign $entry net t x1 x2
        dict set track_number $c $net $t
        dict set track_span $c $net [list $x1 $x2]
    }
}

# Rows in place: the lower row at y 0, the upper one above the two middle channels.
set row_y(lower) 0
set row_y(upper) [expr {$row_top(lower) - $row_bottom(upper) + 1.0 + ($tracks(c1) + $tracks(c2) - 1) * $track_pitch}]
proc track_position {c track} {
    global row_top row_bottom row_y track_pitch
    switch $c {
        c0 {return [expr {$row_bottom(lower) - 0.5 - $track * $track_pitch}]}
        c1 {return [expr {$row_top(lower) + 0.5 + $track * $track_pitch}]}
        c2 {return [expr {$row_y(upper) + $row_bottom(upper) - 0.5 - $track * $track_pitch}]}
        c3 {return [expr {$row_y(upper) + $row_top(upper) + 0.5 + $track * $track_pitch}]}
    }
}
set track_y [dict create]
dict for {c entries} $track_number {
    dict for {net t} $entries {
        set y [track_position $c $t]
        dict set track_y $c $net $y
        lassign [dict get $track_span $c $net] x1 x2
        paint_box metal3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    }
}
set cell_top [expr {[track_position c3 [expr {max($tracks(c3), 1) - 1}]] + 0.17 + $edge}]
set cell_bottom [expr {[track_position c0 [expr {max($tracks(c0), 1) - 1}]] - 0.17 - $edge}]

# DEVICES
foreach item $instances {
    lassign $item instance kind r origin pins drain gate source body cell mirror
    box values 0 0 0 0
    if {$mirror} {
        getcell $cell h child 0 0 parent [um $origin] [um $row_y($r)]
    } else {
        getcell $cell child 0 0 parent [um $origin] [um $row_y($r)]
    }
    identify $instance
}

# Wells: one nwell over the pfets of each row.
foreach r $rows {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach item $instances {
        lassign $item instance kind row_name origin pins
        if {$kind eq "pfet" && $row_name eq $r} {
            lassign [dict get $pins outline] ox1 oy1 ox2 oy2
            set x1 [expr {min($x1, $origin + $ox1)}]
            set x2 [expr {max($x2, $origin + $ox2)}]
            set y1 [expr {min($y1, $row_y($r) + $oy1)}]
            set y2 [expr {max($y2, $row_y($r) + $oy2)}]
        }
    }
    if {$x1 < $x2} {
        paint_box nwell $x1 $y1 $x2 $y2
    }
}

# TERMINAL PADS AND STUBS
# Each via1 gets 0.03 um more metal on two opposite sides.
proc via1 {x y} {
    paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via1_vertical {x y} {
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

foreach stub $stubs {
    lassign $stub c net sx sy r upright
    set sy [expr {$row_y($r) + $sy}]
    if {$upright} {
        via1_vertical $sx $sy
    } else {
        via1 $sx $sy
    }
    set ty [dict get $track_y $c $net]
    paint_box metal2 [expr {$sx - 0.13}] [expr {min($sy, $ty)}] [expr {$sx + 0.13}] [expr {max($sy, $ty)}]
    paint_box metal2 [expr {$sx - 0.14}] [expr {$ty - 0.185}] [expr {$sx + 0.14}] [expr {$ty + 0.185}]
    paint_box via2 [expr {$sx - 0.14}] [expr {$ty - 0.14}] [expr {$sx + 0.14}] [expr {$ty + 0.14}]
}

# METAL4
proc via3 {x y} {
    paint_box metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
dict for {net lx} $line_x {
    set ys {}
    foreach c $channels {
        if {[dict exists $track_y $c $net]} {
            lappend ys [dict get $track_y $c $net]
            via3 $lx [dict get $track_y $c $net]
        }
    }
    if {[string match */* $net]} {
        set main [lindex [split $net /] 0]
        set spine_y [dict get $track_y $spine($main) $main]
        via3 $lx $spine_y
        lappend ys $spine_y
    }
    if {$net in $bus} {
        set y1 $cell_bottom
        set y2 $cell_top
    } else {
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.17}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
    }
    paint_box metal4 [expr {$lx - 0.17}] $y1 [expr {$lx + 0.17}] $y2
}

# PORTS
set number 0
foreach net $ports {
    incr number
    if {$net in $bus} {
        set bx [dict get $line_x $net]
        box values [um [expr {$bx - 0.17}]] [um [expr {$cell_top - 0.34}]] [um [expr {$bx + 0.17}]] [um $cell_top]
        label $net c metal4
    } else {
        set c [dict get $edge_nets $net]
        set ty [dict get $track_y $c $net]
        lassign [dict get $track_span $c $net] x1 x2
        if {$net in {MATCH TRIP}} {
            set x1 [expr {$x2 - 0.34}]
        }
        box values [um $x1] [um [expr {$ty - 0.17}]] [um [expr {$x1 + 0.34}]] [um [expr {$ty + 0.17}]]
        label $net c metal3
    }
    port make $number
}

# CHECK AND WRITE
select top cell
drc check
drc catchup
set errors [drc listall why]
puts "ml_slice drc: [drc listall count total] errors"
foreach {why boxes} $errors {
    puts "drc: $why: [llength $boxes] at [lrange $boxes 0 2]"
}
puts [format "ml_slice outline: x 0 to %.3f um, y %.3f to %.3f um" $cell_right $cell_bottom $cell_top]
puts "ml_slice tracks: $tracks(c0) $tracks(c1) $tracks(c2) $tracks(c3) in the channels from the bottom"
foreach net {ML MATCH TRIP} {
    set c [dict get $edge_nets $net]
    puts [format "ml_slice %s pin: y %.3f um" $net [dict get $track_y $c $net]]
}
save ml_slice
gds write ml_slice.gds
quit -noprompt
