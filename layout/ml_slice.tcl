# DEVICE SIZES
# Total width, length and number of drawn fingers of each device.
set size(MRST)  {2.5  0.15 2}
set size(MSRC1) {4    0.25 2}
set size(MSRC2) {4    0.25 2}
set size(MPRE)  {2    0.15 1}
set size(MTP)   {0.42 0.5  1}
set size(MTN)   {4    0.25 2}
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
set size(M21)   {1    0.15 1}
set size(M22)   {1    0.15 1}
set size(M23)   {2.5  0.15 2}
set size(M24)   {1.25 0.15 1}
set size(M7)    {0.42 0.15 1}
set size(M8)    {0.42 0.15 1}
set size(M9)    {0.42 0.15 1}
set size(M10)   {0.42 0.15 1}
set size(M5)    {2    0.15 1}
set size(M6)    {2    0.15 1}
set size(M3)    {3.4  0.15 2}
set size(M4)    {3.4  0.15 2}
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
set size(M19)   {3    0.15 2}
set size(M20)   {1.5  0.15 1}
set size(M27)   {1    0.15 1}
set size(M28)   {0.42 0.15 1}
set size(M29)   {0.42 0.15 1}
set size(M30)   {0.42 0.15 1}
set size(M31)   {0.5  0.15 1}
set size(M32)   {0.5  0.15 1}
set size(M33)   {1.5  0.15 1}
set size(M34)   {1    0.15 1}
set size(DUMMYL) $size(M1A)
set size(DUMMYR) $size(M1A)

# CONNECTIONS
# Model, drain, gate, source. Nets of ml_ctrl are in lower case where the schematic has them so.
array set device {
    MRST  {nfet ML RST VSS}
    MSRC1 {pfet src VBP VDD}
    MSRC2 {pfet src VBP VDD}
    MPRE  {pfet ML swb src}
    MTP   {pfet TRIP ML VDD}
    MTN   {nfet TRIP ML VSS}
    MTR   {pfet TRIP clrb VDD}
    MWP1  {pfet swb PRE VDD}
    MWP2  {pfet swb cutb VDD}
    MWN1  {nfet swb PRE nw}
    MWN2  {nfet nw cutb VSS}
    MRIP  {pfet clrb RST VDD}
    MRIN  {nfet clrb RST VSS}
    MSP1  {pfet setb PREDICT VDD}
    MSP2  {pfet setb TRIP VDD}
    MSN1  {nfet setb PREDICT ns}
    MSN2  {nfet ns TRIP VSS}
    MCP1  {pfet cut setb VDD}
    MCP2  {pfet cut cutb VDD}
    MCN1  {nfet cut setb nc}
    MCN2  {nfet nc cutb VSS}
    MBP1  {pfet cutb PREDICT VDD}
    MBP2  {pfet cutb cut VDD}
    MBN1  {nfet cutb PREDICT nd}
    MBN2  {nfet nd cut VSS}
    M21   {pfet SAE_B SAE VDD}
    M22   {nfet SAE_B SAE sae_n}
    M27   {nfet sae_n cutb VSS}
    M28   {pfet SAE_B cutb VDD}
    M23   {pfet SAE_LOCAL SAE_B VDD}
    M24   {nfet SAE_LOCAL SAE_B VSS}
    M7    {pfet DP SAE_LOCAL VDD}
    M9    {pfet SETB SAE_LOCAL VDD}
    M5    {pfet SETB RESETB VDD}
    M6    {pfet RESETB SETB VDD}
    M10   {pfet RESETB SAE_LOCAL VDD}
    M8    {pfet DN SAE_LOCAL VDD}
    M3    {nfet SETB RESETB DP}
    M4    {nfet RESETB SETB DN}
    M1A   {lvt DP ML TAIL}
    M2A   {lvt DN VREF TAIL}
    M2B   {lvt DN VREF TAIL}
    M1B   {lvt DP ML TAIL}
    M0    {nfet TAIL SAE_LOCAL VSS}
    M25   {lvt ML SAE_LOCAL ML}
    M26   {lvt VREF SAE_LOCAL VREF}
    M11   {pfet Q SETB VDD}
    M12   {pfet Q QB VDD}
    M13   {nfet Q QB SETB_LOW}
    M14   {nfet SETB_LOW SETB VSS}
    M15   {pfet QB RESETB VDD}
    M16   {pfet QB Q VDD}
    M17   {nfet QB Q RESETB_LOW}
    M18   {nfet RESETB_LOW RESETB qb_n}
    M33   {nfet qb_n FORCEB VSS}
    M34   {pfet QB FORCEB VDD}
    M19   {pfet MATCH QB VDD}
    M20   {nfet MATCH QB VSS}
    M29   {pfet FORCEB SAE VDD}
    M30   {pfet FORCEB cut VDD}
    M31   {nfet FORCEB SAE frc_n}
    M32   {nfet frc_n cut VSS}
    DUMMYL {lvt VSS VSS VSS}
    DUMMYR {lvt VSS VSS VSS}
}
set model(nfet) sky130_fd_pr__nfet_01v8
set model(pfet) sky130_fd_pr__pfet_01v8
set model(lvt)  sky130_fd_pr__nfet_01v8_lvt

# PLACEMENT
# Clusters west to east, nfets in the lower row and pfets in the upper one. A finger of a split
# device is NAME_N, and "*" draws it mirrored with its drain to the east. Facing diffusions of one
# net are joined in li between the fingers.
set clusters {
    line {
        {MRST_1* MRST_2 MTN_1* MTN_2}
        {MPRE MSRC1_1 MSRC1_2* MSRC2_1 MSRC2_2*}
    }
    trip {
        {MRIN*}
        {MTP* MTR MRIP*}
    }
    predict {
        {MSN2* MSN1* MCN1 MCN2 MBN2* MBN1* MWN2* MWN1*}
        {MSP2* MSP1 MCP1* MCP2 MBP2* MBP1 MWP2* MWP1}
    }
    force {
        {M32* M31*}
        {M30* M29}
    }
    input {
        {M27* M22* M24* M25 M0_1* DUMMYL M1A* M2A M2B* M1B DUMMYR M0_2 M26}
        {M28* M21  M23_1* M23_2 .   .      .    M8  M7*  .   .      .    .}
    }
    latch {
        {M4_1 M3_1* M3_2 M4_2*}
        {M6 M5* M9 M10*}
    }
    output {
        {M13 M14 M33* M18* M17*}
        {M12* M11 M34* M15 M16*}
    }
    buffer {
        {M20* .}
        {M19_1* M19_2}
    }
}
set rows {lower upper}

# TRACKS
# Metal2 tracks of the channel between the rows, numbered from the lower row up.
array set track {
    RST        0
    cut        0
    SAE_B      0
    VREF       0
    RESETB     0
    MATCH      0
    TRIP       1
    cutb       1
    DN         1
    Q          1
    ML         2
    SETB       2
    src        3
    clrb       3
    setb       3
    PRE        3
    DP         3
    QB         3
    VBP        4
    PREDICT    4
    SAE        4
    TAIL       4
    swb        5
    SAE_LOCAL  5
    FORCEB     5
}

# Nets lifted to metal3 over their own track between two groups of stubs. FORCEB runs from the
# SAE buffer to the output NANDs, past the input pair where every track is taken.
set lifted {FORCEB}

# Ports in the schematic's order, and the nets that run straight across the slice on metal4 at x.
set ports {ML VREF VBP RST PRE PREDICT SAE MATCH TRIP VDD VSS}
array set bus_x {
    VBP     3.8
    RST     6.0
    VSS     10.4
    PREDICT 13.8
    PRE     18.0
    SAE     19.4
    VREF    30.99
    VDD     38.415
}

# GRID
# Units are um. Tracks are metal2 at its minimum width on a 0.46 um pitch, so that a via2 pad fits
# between two tracks.
set track_pitch 0.46
set cluster_gap 0.3
set diffusion_gap 0.27
set margin 0.5

file delete -force build/layout
file mkdir build/layout
cd build/layout

proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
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
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc bounds {list} {
    set result {1e9 1e9 -1e9 -1e9}
    foreach r $list {
        lassign $result x1 y1 x2 y2
        set result [list [expr {min($x1, [lindex $r 0])}] [expr {min($y1, [lindex $r 1])}] \
            [expr {max($x2, [lindex $r 2])}] [expr {max($y2, [lindex $r 3])}]]
    }
    return $result
}

# Metal1 of the gate pad, the two diffusion contacts west to east with their metal1 where there is
# any, the poly around the gate contact, the diffusion and the well.
proc terminals {cell} {
    set rects [read_mag $cell]
    set contacts {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $rects $layer]} {
            lappend contacts {*}[dict get $rects $layer]
        }
    }
    set gate {}
    set strips {}
    foreach via [dict get $rects viali] {
        set metal {}
        foreach m [dict get $rects metal1] {
            if {[overlaps $via $m]} {
                lappend metal $m
            }
        }
        foreach contact [dict get $rects polycont] {
            if {[overlaps $via $contact]} {
                set gate [bounds $metal]
                lassign $contact px1 py1 px2 py2
                set poly_pad [list [expr {$px1 - 0.05}] [expr {$py1 - 0.05}] [expr {$px2 + 0.05}] [expr {$py2 + 0.05}]]
            }
        }
    }
    set strips {}
    foreach contact [lsort -real -index 0 $contacts] {
        set metal {}
        foreach m [dict get $rects metal1] {
            if {[overlaps $contact $m]} {
                lappend metal $m
            }
        }
        lappend strips [list $contact [expr {[llength $metal] ? [bounds $metal] : ""}]]
    }
    set diffusion {}
    foreach layer {ndiff pdiff} {
        if {[dict exists $rects $layer]} {
            lappend diffusion {*}[dict get $rects $layer]
        }
    }
    set well {}
    if {[dict exists $rects nwell]} {
        set well [bounds [dict get $rects nwell]]
    }
    if {$gate eq "" || [llength $strips] != 2} {
        error "cell $cell: a gate pad and two diffusion strips were expected"
    }
    lassign $strips west east
    return [dict create gate $gate poly $poly_pad west [lindex $west 0] east [lindex $east 0] \
        west_metal [lindex $west 1] east_metal [lindex $east 1] diffusion [bounds $diffusion] well $well]
}

# DEVICE CELLS
set cells [dict create]
# Only diffusions on a supply get the generator's metal1 strip. The others are joined in li, which
# takes about half of the capacitance of a strip off each of them.
proc device_cell {kind width length drain_metal source_metal} {
    global model cells
    set key "$kind $width $length $drain_metal $source_metal"
    if {![dict exists $cells $key]} {
        if {$kind eq "pfet"} {
            set contacts {topc 0 botc 1}
        } else {
            set contacts {topc 1 botc 0}
        }
        set generated [magic::gencell_makecell sky130::$model($kind) w $width l $length nf 1 \
            guard 0 {*}$contacts viadrn [expr {$drain_metal ? 100 : 0}] viasrc [expr {$source_metal ? 100 : 0}]]

        # The generator can hand out one name for two parameter sets, and the later cell would then
        # replace the earlier one, so each is renamed after its own parameters at once.
        set cell [string map {. p} "ml_slice_${kind}_w${width}_l${length}_m$drain_metal$source_metal"]
        load $generated
        cellname rename $generated $cell
        save $cell
        dict set cells $key [list $cell [terminals $cell]]
    }
    return [dict get $cells $key]
}

proc mirror_rect {rect} {
    if {$rect eq ""} {
        return ""
    }
    lassign $rect x1 y1 x2 y2
    return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# One finger as placed: cell, mirror flag, nets west, gate and east, and its terminals in its frame.
proc finger {entry} {
    global device size
    set mirror [expr {[string index $entry end] eq "*"}]
    set name [string trimright $entry *]
    set base $name
    if {![info exists device($base)]} {
        regsub {_\d+$} $name {} base
    }
    lassign $device($base) kind drain gate source
    lassign $size($base) width length fingers
    set finger_width [expr {round(double($width) / $fingers * 200) / 200.0}]
    lassign [device_cell $kind $finger_width $length [expr {$drain in {VSS VDD}}] \
        [expr {$source in {VSS VDD}}]] cell pins
    if {$mirror} {
        set pins [dict create gate [mirror_rect [dict get $pins gate]] poly [mirror_rect [dict get $pins poly]] \
            west [mirror_rect [dict get $pins east]] east [mirror_rect [dict get $pins west]] \
            west_metal [mirror_rect [dict get $pins east_metal]] east_metal [mirror_rect [dict get $pins west_metal]] \
            diffusion [mirror_rect [dict get $pins diffusion]] well [dict get $pins well]]
        set nets [list $source $gate $drain]
    } else {
        set nets [list $drain $gate $source]
    }
    return [dict create name $name base $base kind $kind cell $cell mirror $mirror nets $nets pins $pins]
}

# Offset of a diffusion stub from the finger's centre, clear of the gate pad by one via pad and a space.
proc stub_offset {pins} {
    lassign [dict get $pins gate] gx1 gy1 gx2 gy2
    return [expr {($gx2 - $gx1) / 2 + 0.27}]
}

proc half_width {item side neighbour} {
    global diffusion_gap
    set pins [dict get $item pins]
    lassign [dict get $pins diffusion] dx1 dy1 dx2 dy2
    set half [expr {($dx2 - $dx1) / 2 + $diffusion_gap / 2}]
    set net [lindex [dict get $item nets] [expr {$side eq "west" ? 0 : 2}]]
    if {$net in {VSS VDD}} {
        return $half
    }
    if {$neighbour ne ""} {
        set facing [lindex [dict get $neighbour nets] [expr {$side eq "west" ? 2 : 0}]]
        if {$facing eq $net} {
            return $half
        }
    }
    return [expr {max($half, [stub_offset $pins] + 0.2)}]
}

# ROWS
# Rows of a cluster with as many entries are drawn in columns, so that the gates of each column line
# up; "." leaves a column empty. Other clusters have their rows centred on each other.
proc row_offsets {rows_items} {
    set offsets {}
    set position 0
    set count [llength [lindex $rows_items 0]]
    for {set i 0} {$i < $count} {incr i} {
        set step 0
        foreach items $rows_items {
            set item [lindex $items $i]
            if {$item eq "."} {
                set step [expr {max($step, 0.5)}]
                continue
            }
            set previous [expr {$i > 0 ? [lindex $items [expr {$i - 1}]] : ""}]
            if {$previous eq "."} {
                set previous ""
            }
            set half [half_width $item west $previous]
            if {$previous ne ""} {
                set half [expr {$half + [half_width $previous east $item]}]
            } elseif {$i > 0} {
                set half [expr {$half + 0.5}]
            }
            set step [expr {max($step, $half)}]
        }
        set position [expr {$position + $step}]
        lappend offsets $position
    }
    set tail 0
    foreach items $rows_items {
        set item [lindex $items end]
        set tail [expr {max($tail, $item eq "." ? 0.5 : [half_width $item east ""])}]
    }
    return [list $offsets [expr {$position + $tail}]]
}

# Every finger: its finger record, row, x of its centre and cluster.
set placed {}
set x $margin
foreach {cluster lists} $clusters {
    set rows_items {}
    foreach entries $lists {
        set items {}
        foreach entry $entries {
            lappend items [expr {$entry eq "." ? "." : [finger $entry]}]
        }
        lappend rows_items $items
    }
    set layouts {}
    if {[llength [lindex $rows_items 0]] == [llength [lindex $rows_items 1]]} {
        lassign [row_offsets $rows_items] offsets width
        foreach items $rows_items {
            lappend layouts [list $items $offsets $width]
        }
    } else {
        set width 0
        foreach items $rows_items {
            lassign [row_offsets [list $items]] offsets row_width
            lappend layouts [list $items $offsets $row_width]
            set width [expr {max($width, $row_width)}]
        }
    }
    foreach r $rows layout $layouts {
        lassign $layout items offsets row_width
        foreach item $items offset $offsets {
            if {$item ne "."} {
                lappend placed [list $item $r [expr {$x + ($width - $row_width) / 2 + $offset}] $cluster]
            }
        }
    }
    set x [expr {$x + $width + $cluster_gap}]
}
set cell_right [expr {$x - $cluster_gap + $margin}]

# Every device placed with all of its fingers.
set count [dict create]
foreach entry $placed {
    dict incr count [dict get [lindex $entry 0] base]
}
foreach name [array names device] {
    if {![dict exists $count $name] || [dict get $count $name] != [lindex $size($name) 2]} {
        error "device $name: [lindex $size($name) 2] fingers expected"
    }
}

# The lower row has its gate pads' top at y 0 and the upper row its gate pads' bottom at the top track.
set track_count 0
foreach net [array names track] {
    set track_count [expr {max($track_count, $track($net) + 1)}]
}
set channel_top [expr {max(0, $track_count - 1) * $track_pitch}]
proc origin_y {item r} {
    global channel_top
    lassign [dict get [dict get $item pins] gate] gx1 gy1 gx2 gy2
    if {$r eq "lower"} {
        return [expr {-$gy2}]
    }
    return [expr {$channel_top - $gy1}]
}

proc placed_rect {rect x y} {
    if {$rect eq ""} {
        return ""
    }
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# PINS
# Facing diffusion contacts of one net in a cluster are joined by an li bar. Every other terminal
# off the supplies is a channel pin: net, x, the y where its stub leaves the row, half width and row.
set strips {}
foreach entry $placed {
    lassign $entry item r x cluster
    set y [origin_y $item $r]
    set p [dict get $item pins]
    lassign [dict get $item nets] west gate east
    lappend strips [list $r $cluster $x $west [placed_rect [dict get $p west] $x $y] \
        $east [placed_rect [dict get $p east] $x $y] $gate [placed_rect [dict get $p gate] $x $y] \
        [placed_rect [dict get $p poly] $x $y] [placed_rect [dict get $p west_metal] $x $y] \
        [placed_rect [dict get $p east_metal] $x $y]]
}
set joined [dict create]
set strapped [dict create]
set links {}
set bars {}
set straps {}
set ties {}
foreach r $rows {
    set previous ""
    set index 0
    foreach entry $strips {
        if {[lindex $entry 0] ne $r} {
            incr index
            continue
        }
        if {$previous ne ""} {
            lassign $previous - pcluster - - - peast peast_rect pgate pgate_rect ppoly
            lassign $entry - ecluster - ewest ewest_rect - - egate egate_rect epoly
            if {$pcluster eq $ecluster && $pgate eq $egate && $egate ne "VSS"} {
                if {$peast in {VSS VDD} && $ewest in {VSS VDD}} {
                    lappend links [list [expr {$index - 1}] $index metal1 [list $egate [lindex $pgate_rect 2] \
                        [expr {max([lindex $pgate_rect 1], [lindex $egate_rect 1])}] [lindex $egate_rect 0] \
                        [expr {min([lindex $pgate_rect 3], [lindex $egate_rect 3])}] $r]]
                } else {
                    lappend links [list [expr {$index - 1}] $index poly [list poly [lindex $ppoly 2] \
                        [expr {max([lindex $ppoly 1], [lindex $epoly 1])}] [lindex $epoly 0] \
                        [expr {min([lindex $ppoly 3], [lindex $epoly 3])}]]]
                }
            }
            if {$pcluster eq $ecluster && $peast eq $ewest && $ewest ni {VSS VDD}} {
                dict set joined [expr {$index - 1}] east 1
                dict set joined $index west 1
                lassign $peast_rect ax1 ay1 ax2 ay2
                lassign $ewest_rect bx1 by1 bx2 by2
                lappend bars [list $ewest $ax1 [expr {max($ay1, $by1)}] $bx2 [expr {min($ay2, $by2)}] \
                    [expr {($ax2 + $bx1) / 2}] $r]
            }
        }
        set previous $entry
        incr index
    }
}

# Gates of one net side by side are strapped, in metal1 where only supply diffusions lie between
# and in poly otherwise. Each strapped group keeps one stub, on the finger with the most supply
# diffusions beside it, because that stub then has the fewest neighbours.
proc supplies {index} {
    global strips
    lassign [lindex $strips $index] r cluster x west west_rect east
    return [expr {($west in {VSS VDD}) + ($east in {VSS VDD})}]
}
set groups {}
set group {}
foreach link $links {
    lassign $link a b
    if {[llength $group] && [lindex $group end] == $a} {
        lappend group $b
    } else {
        if {[llength $group]} {
            lappend groups $group
        }
        set group [list $a $b]
    }
}
if {[llength $group]} {
    lappend groups $group
}
set metal1_linked [dict create]
foreach link $links {
    lassign $link a b kind shape
    if {$kind eq "metal1"} {
        lappend ties $shape
        dict set metal1_linked $a 1
        dict set metal1_linked $b 1
    } else {
        lappend straps $shape
    }
}
foreach group $groups {
    set keep [lindex $group 0]
    foreach index $group {
        if {[supplies $index] > [supplies $keep]} {
            set keep $index
        }
    }
    foreach index $group {
        if {$index == $keep} {
            continue
        }
        dict set strapped $index 1

        # A pad left without a stub or a metal1 strap is lengthened into the channel for metal1's
        # minimum area.
        if {![dict exists $metal1_linked $index]} {
            lassign [lindex $strips $index] r - - - - - - gate rect
            lassign $rect gx1 gy1 gx2 gy2
            if {$r eq "lower"} {
                lappend ties [list $gate $gx1 $gy1 $gx2 [expr {$gy2 + 0.07}] $r]
            } else {
                lappend ties [list $gate $gx1 [expr {$gy1 - 0.07}] $gx2 $gy2 $r]
            }
        }
    }
}

# A finger with one net on both diffusions has them bridged on the far side from the channel, and
# keeps the stub beside a supply diffusion of its neighbour where there is one.
set bridges {}
set index 0
foreach entry $strips {
    lassign $entry r cluster x west west_rect east east_rect
    if {$west eq $east && $west ni {VSS VDD} && ![dict exists $joined $index]} {
        set side west
        set next [lindex $strips [expr {$index + 1}]]
        if {[lindex $next 0] eq $r && [lindex $next 3] in {VSS VDD}} {
            set side east
        }
        dict set joined $index [expr {$side eq "west" ? "east" : "west"}] 1
        lassign $west_rect x1 y1
        lassign $east_rect - - x2 y2
        if {$r eq "lower"} {
            lappend bridges [list $x1 [expr {$y1 - 0.3}] $x2 [expr {$y1 - 0.04}]]
        } else {
            lappend bridges [list $x1 [expr {$y2 + 0.04}] $x2 [expr {$y2 + 0.3}]]
        }
    }
    incr index
}

set units [dict create]
set index 0
foreach entry $placed {
    if {![dict exists $strapped $index]} {
        dict incr units [lindex [dict get [lindex $entry 0] nets] 1]
    }
    incr index
}
set index 0
foreach entry $strips {
    lassign $entry r cluster x west west_rect east east_rect
    foreach side {west east} net [list $west $east] {
        if {![dict exists $joined $index $side]} {
            dict incr units $net
        }
    }
    incr index
}
foreach bar $bars {
    dict incr units [lindex $bar 0]
}
proc wanted {net} {
    global units ports
    return [expr {$net ni {VSS VDD} && ([dict get $units $net] > 1 || $net in $ports)}]
}

set pins {}
set rails {}
set jogs {}
set mcons {}
set index 0
foreach entry $placed strip $strips {
    lassign $entry item r x
    set up [expr {$r eq "lower"}]
    set y [origin_y $item $r]
    set p [dict get $item pins]
    lassign [dict get $item nets] west gate east
    lassign [placed_rect [dict get $p gate] $x $y] gx1 gy1 gx2 gy2
    if {$gate eq "VSS"} {
        lassign [lindex $strip 10] wx1 wy1 wx2 wy2
        lassign [lindex $strip 11] ex1 ey1 ex2 ey2
        lappend ties [list VSS $wx1 [expr {$wy2 - 0.2}] $ex2 $gy2 $r]
    } elseif {![dict exists $strapped $index]} {
        lappend pins [list $gate $x [expr {$up ? $gy1 : $gy2}] [expr {($gx2 - $gx1) / 2}] $r]
    }
    set offset [stub_offset $p]
    foreach side {west east} net [list $west $east] rect [list [lindex $strip 4] [lindex $strip 6]] \
        metal [list [lindex $strip 10] [lindex $strip 11]] sign {-1 1} {
        lassign $rect sx1 sy1 sx2 sy2
        if {$net in {VSS VDD}} {
            lappend rails [list $net {*}$metal $r]
        } elseif {![dict exists $joined $index $side] && [wanted $net]} {
            set column [expr {$x + $sign * $offset}]
            set contact_y [expr {$up ? $sy2 - 0.1 : $sy1 + 0.1}]
            lappend pins [list $net $column [expr {$up ? $contact_y - 0.145 : $contact_y + 0.145}] 0.13 $r]
            lappend mcons [list $column $contact_y]
            lappend jogs [list $net [expr {$column + $sign * 0.085}] [expr {$up ? $sy2 - 0.2 : $sy1}] \
                [expr {$sign < 0 ? $sx2 : $sx1}] [expr {$up ? $sy2 : $sy1 + 0.2}]]
        }
    }
    incr index
}
foreach bar $bars {
    lassign $bar net x1 y1 x2 y2 middle r
    if {[wanted $net]} {
        set contact_y [expr {$r eq "lower" ? $y2 - 0.1 : $y1 + 0.1}]
        lappend pins [list $net $middle [expr {$r eq "lower" ? $contact_y - 0.145 : $contact_y + 0.145}] 0.13 $r]
        lappend mcons [list $middle $contact_y]
    }
}

# CHECKS
# Every channel net has a track, and every stub clears the stubs and pads of other nets. Stubs of
# one net that come too close for metal1 spacing are filled across instead.
proc track_y {net} {
    global track track_pitch
    if {![info exists track($net)]} {
        error "net $net has no track"
    }
    return [expr {$track($net) * $track_pitch}]
}

proc segment {pin} {
    lassign $pin net x y half r
    set ty [track_y $net]
    if {$r eq "lower"} {
        return [list [expr {$x - $half}] [expr {min($y, $ty - 0.16)}] [expr {$x + $half}] [expr {$ty + 0.16}]]
    }
    return [list [expr {$x - $half}] [expr {$ty - 0.16}] [expr {$x + $half}] [expr {max($y, $ty + 0.16)}]]
}

proc gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {max($bx1 - $ax2, $ax1 - $bx2)}] [expr {max($by1 - $ay2, $ay1 - $by2)}]]
}

set conflicts {}
set fills {}
set shapes {}
foreach pin $pins {
    lappend shapes [list [lindex $pin 0] [segment $pin] $pin]
}
foreach tie $ties {
    lappend shapes [list [lindex $tie 0] [lrange $tie 1 4] $tie]
}
set n [llength $shapes]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $shapes $i] net_a rect_a pin_a
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $shapes $j] net_b rect_b pin_b
        lassign [gap $rect_a $rect_b] dx dy
        if {$dx >= 0.14 - 1e-6 || $dy >= 0.14 - 1e-6} {
            continue
        }
        if {$net_a ne $net_b} {
            lappend conflicts "$pin_a and $pin_b"
        } elseif {$dx > -1e-6 && $dy < 0} {
            set xa [lindex $pin_a 1]
            set xb [lindex $pin_b 1]
            lappend fills [list [expr {min($xa, $xb) - 0.07}] [expr {max([lindex $rect_a 1], [lindex $rect_b 1])}] \
                [expr {max($xa, $xb) + 0.07}] [expr {min([lindex $rect_a 3], [lindex $rect_b 3])}]]
        }
    }
}

# Track extents: the net's stubs and bus line, ML out to the west edge and MATCH to the east edge.
set extent [dict create]
foreach pin $pins {
    lassign $pin net x
    dict lappend extent $net $x
}
foreach net [array names bus_x] {
    if {[dict exists $extent $net]} {
        dict lappend extent $net $bus_x($net)
    }
}
dict lappend extent ML 0.2
dict lappend extent MATCH [expr {$cell_right - 0.2}]

# A lifted net is split at the widest gap between its stubs, and each group gets a via2 0.5 um
# inwards of its last stub.
set lifts {}
set groups [dict create]
foreach net $lifted {
    set xs [lsort -real [dict get $extent $net]]
    set split 1
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]] > [lindex $xs $split] - [lindex $xs [expr {$split - 1}]]} {
            set split $i
        }
    }
    set west [expr {[lindex $xs [expr {$split - 1}]] + 0.5}]
    set east [expr {[lindex $xs $split] - 0.5}]
    lappend lifts [list $net $west $east]
    dict lappend extent $net $west $east
    dict set groups $net [list [list {*}[lrange $xs 0 [expr {$split - 1}]] $west] [list $east {*}[lrange $xs $split end]]]
}

set spans {}
dict for {net xs} $extent {
    set runs [expr {[dict exists $groups $net] ? [dict get $groups $net] : [list $xs]}]
    foreach run $runs {
        set x1 [expr {max(0, [tcl::mathfunc::min {*}$run] - 0.2)}]
        set x2 [expr {min($cell_right, [tcl::mathfunc::max {*}$run] + 0.2)}]
        lappend spans [list $net $track($net) $x1 $x2]
    }
}
foreach a $spans {
    foreach b $spans {
        lassign $a net_a track_a a1 a2
        lassign $b net_b track_b b1 b2
        if {$net_a < $net_b && $track_a == $track_b && $a1 < $b2 + 0.2 && $b1 < $a2 + 0.2} {
            lappend conflicts "tracks of $net_a and $net_b"
        }
    }
}

# A lifted net's metal3 clears the metal3 pads of the bus lines.
foreach lift $lifts {
    lassign $lift net west east
    set y [track_y $net]
    foreach {bus x} [array get bus_x] {
        if {$bus in {VSS VDD}} {
            continue
        }
        lassign [gap [list [expr {$west - 0.2}] [expr {$y - 0.2}] [expr {$east + 0.2}] [expr {$y + 0.2}]] \
            [list [expr {$x - 0.25}] [expr {[track_y $bus] - 0.25}] [expr {$x + 0.25}] [expr {[track_y $bus] + 0.25}]]] dx dy
        if {$dx < 0.3 && $dy < 0.3} {
            lappend conflicts "metal3 of $net and bus line $bus"
        }
    }
}
set names [lsort -real -stride 2 -index 1 [array get bus_x]]
foreach {a xa} $names {b xb} [lrange $names 2 end] {
    if {$b ne "" && $xb - $xa < 0.64} {
        lappend conflicts "bus lines $a and $b"
    }
}
foreach conflict $conflicts {
    puts "ml_slice conflict: $conflict"
}
if {[llength $conflicts]} {
    error "ml_slice: [llength $conflicts] wiring conflicts"
}

# DEVICES
load ml_slice
foreach entry $placed {
    lassign $entry item r x
    box values 0 0 0 0
    set y [origin_y $item $r]
    if {[dict get $item mirror]} {
        getcell [dict get $item cell] h child 0 0 parent [um $x] [um $y]
    } else {
        getcell [dict get $item cell] child 0 0 parent [um $x] [um $y]
    }
    identify X[dict get $item name]
}

# RAILS AND TAPS
set lowest 1e9
set highest -1e9
set well_bottom 1e9
foreach entry $placed {
    lassign $entry item r x
    set y [origin_y $item $r]
    lassign [placed_rect [dict get [dict get $item pins] diffusion] $x $y] dx1 dy1 dx2 dy2
    if {$r eq "lower"} {
        set lowest [expr {min($lowest, $dy1)}]
    } else {
        set highest [expr {max($highest, $dy2)}]
        set well_bottom [expr {min($well_bottom, [lindex [dict get [dict get $item pins] well] 1] + $y)}]
    }
}
set rail_y(VSS) [expr {$lowest - 0.5}]
set rail_y(VDD) [expr {$highest + 0.5}]
set cell_bottom [expr {$rail_y(VSS) - 0.25 - $margin}]
set cell_top [expr {$rail_y(VDD) + 0.3 + $margin}]
foreach net {VSS VDD} contact {psubstratepcontact nsubstratencontact} tap {psubstratepdiff nsubstratendiff} {
    set y $rail_y($net)
    paint_box metal1 0.2 [expr {$y - 0.25}] [expr {$cell_right - 0.2}] [expr {$y + 0.25}]
    paint_box $tap 0.4 [expr {$y - 0.085}] [expr {$cell_right - 0.4}] [expr {$y + 0.085}]
    paint_box $contact 0.52 [expr {$y - 0.085}] [expr {$cell_right - 0.52}] [expr {$y + 0.085}]
    paint_box locali 0.44 [expr {$y - 0.085}] [expr {$cell_right - 0.44}] [expr {$y + 0.085}]
    paint_box viali 0.6 [expr {$y - 0.085}] [expr {$cell_right - 0.6}] [expr {$y + 0.085}]
}
paint_box nwell 0.2 $well_bottom [expr {$cell_right - 0.2}] [expr {$rail_y(VDD) + 0.3}]
foreach rail $rails {
    lassign $rail net x1 y1 x2 y2
    paint_box metal1 $x1 $rail_y($net) $x2 [expr {$net eq "VSS" ? $y2 : $y1}]
}

# LOCAL WIRING
foreach tie $ties {
    paint_box metal1 {*}[lrange $tie 1 4]
}
foreach bar $bars {
    paint_box locali {*}[lrange $bar 1 4]
}
foreach jog $jogs {
    paint_box locali {*}[lrange $jog 1 4]
}
foreach strap $straps {
    paint_box {*}$strap
}
foreach bridge $bridges {
    paint_box locali {*}$bridge
}
foreach mcon $mcons {
    lassign $mcon x y
    paint_box metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    paint_box viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# STUBS AND TRACKS
proc via1 {x y} {
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
foreach pin $pins {
    lassign $pin net x y half r
    set ty [track_y $net]
    paint_box metal1 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $ty
    via1 $x $ty
}
foreach fill $fills {
    paint_box metal1 {*}$fill
}
# Tracks are drawn at metal2's minimum width, with the pads of close vias run together.
foreach span $spans {
    lassign $span net t x1 x2
    set y [track_y $net]
    paint_box metal2 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
    set xs {}
    foreach x [lsort -real [dict get $extent $net]] {
        if {$x > $x1 && $x < $x2} {
            lappend xs $x
        }
    }
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.6} {
            paint_box metal2 $a [expr {$y - 0.13}] $b [expr {$y + 0.13}]
        }
    }
}

# METAL3
foreach lift $lifts {
    lassign $lift net west east
    set y [track_y $net]
    paint_box metal3 $west [expr {$y - 0.15}] $east [expr {$y + 0.15}]
    foreach x [list $west $east] {
        paint_box metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
        paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# METAL4
proc via2_3 {x y} {
    paint_box metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_box metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
foreach {net x} [array get bus_x] {
    paint_box metal4 [expr {$x - 0.17}] $cell_bottom [expr {$x + 0.17}] $cell_top
    if {$net in {VSS VDD}} {
        set y $rail_y($net)
        paint_box metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        via2_3 $x $y
    } else {
        via2_3 $x [track_y $net]
    }
}

# PORTS
set number 0
foreach net $ports {
    incr number
    if {[info exists bus_x($net)]} {
        set x $bus_x($net)
        box values [um [expr {$x - 0.17}]] [um [expr {$cell_top - 0.34}]] [um [expr {$x + 0.17}]] [um $cell_top]
        label $net c metal4
    } else {
        set y [track_y $net]
        set span [lsearch -inline -index 0 $spans $net]
        lassign $span name t x1 x2
        if {$net eq "ML"} {
            set x2 [expr {$x1 + 0.26}]
        } else {
            set x1 [expr {$x2 - 0.26}]
        }
        box values [um $x1] [um [expr {$y - 0.13}]] [um $x2] [um [expr {$y + 0.13}]]
        label $net c metal2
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
puts "ml_slice tracks: $track_count"
save ml_slice
gds write ml_slice.gds
quit -noprompt
