namespace eval wave {}

# READING
# The first column is the scale (time, or the swept source of a DC run). Every
# other column is looked up by its vector name.

proc wave::read {path} {
    if {![file readable $path]} {
        return -code error "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trimright $text] "\n"]
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
        return -code error "$path is empty"
    }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    set count [llength $names]
    if {$count < 2} {
        return -code error "$path: header holds fewer than two vectors"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            return -code error "$path: header line is missing"
        }
        if {[info exists seen($name)]} {
            return -code error "$path: vector $name appears twice"
        }
        set seen($name) 1
    }

    # ROWS
    for {set i 0} {$i < $count} {incr i} {
        set column($i) {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            return -code error "$path line $number: [llength $fields] values, expected $count"
        }
        if {[regexp {[^-+0-9.eE \t\r]} $line]} {
            return -code error "$path line $number: not a number"
        }
        set i 0
        foreach value $fields {
            if {![string is double -strict $value]} {
                return -code error "$path line $number: not a number \"$value\""
            }
            lappend column($i) $value
            incr i
        }
    }
    set rows [llength $column(0)]
    if {$rows < 2} {
        return -code error "$path holds fewer than two rows"
    }

    # Equal scale points are allowed, a step back is not
    set previous [lindex $column(0) 0]
    set number 2
    foreach value [lrange $column(0) 1 end] {
        incr number
        if {$value < $previous} {
            return -code error "$path line $number: scale goes backwards"
        }
        set previous $value
    }

    set data [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict set data [lindex $names $i] $column($i)
    }
    dict create file $path names $names scale [lindex $names 0] data $data
}

proc wave::has {wave name} {
    dict exists $wave data [string tolower $name]
}

proc wave::column {wave name} {
    set name [string tolower $name]
    if {![dict exists $wave data $name]} {
        return -code error "[dict get $wave file]: missing vector $name"
    }
    dict get $wave data $name
}

proc wave::scale {wave} {
    dict get $wave data [dict get $wave scale]
}

proc wave::first {wave} {
    lindex [scale $wave] 0
}

proc wave::last {wave} {
    lindex [scale $wave] end
}

# LOOKUP

# Index i of the segment i, i+1 that holds x
proc wave::Segment {wave x} {
    set xs [scale $wave]
    set low 0
    set high [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] || $x > [lindex $xs $high]} {
        return -code error "[dict get $wave file]: $x is outside [lindex $xs 0] .. [lindex $xs $high]"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc wave::Interpolate {x0 y0 x1 y1 x} {
    if {$x1 == $x0} {
        return $y1
    }
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

proc wave::value {wave name x} {
    set ys [column $wave $name]
    set xs [scale $wave]
    set i [Segment $wave $x]
    Interpolate [lindex $xs $i] [lindex $ys $i] \
        [lindex $xs $i+1] [lindex $ys $i+1] $x
}

# First crossing of level in direction rise or fall at or after x = after
# and no later than until. A missing crossing is an error.
proc wave::cross {wave name level direction after {until {}}} {
    if {$direction ni {rise fall}} {
        return -code error "bad direction \"$direction\": need rise or fall"
    }
    set ys [column $wave $name]
    set xs [scale $wave]
    if {$until eq ""} {
        set until [lindex $xs end]
    }
    set i [Segment $wave $after]
    set x0 $after
    set y0 [value $wave $name $after]
    set end [llength $xs]
    for {incr i} {$i < $end} {incr i} {
        set x1 [lindex $xs $i]
        set y1 [lindex $ys $i]
        if {$x0 > $until} {
            break
        }
        if {$direction eq "rise"} {
            set found [expr {$y0 < $level && $y1 >= $level}]
        } else {
            set found [expr {$y0 > $level && $y1 <= $level}]
        }
        if {$found} {
            set x [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
            if {$x > $until} {
                break
            }
            return $x
        }
        set x0 $x1
        set y0 $y1
    }
    return -code error "[dict get $wave file]: $name does not ${direction} through $level between $after and $until"
}

# Samples of a window with interpolated end points, as a flat x y list
proc wave::Window {wave name from to} {
    if {$to < $from} {
        return -code error "empty window $from .. $to"
    }
    set ys [column $wave $name]
    set xs [scale $wave]
    set points [list $from [value $wave $name $from]]
    set i [expr {[Segment $wave $from] + 1}]
    set end [llength $xs]
    for {} {$i < $end && [lindex $xs $i] < $to} {incr i} {
        if {[lindex $xs $i] > $from} {
            lappend points [lindex $xs $i] [lindex $ys $i]
        }
    }
    lappend points $to [value $wave $name $to]
}

proc wave::maximum {wave name from to} {
    set best {}
    foreach {x y} [Window $wave $name $from $to] {
        if {$best eq "" || $y > $best} {
            set best $y
        }
    }
    return $best
}

proc wave::minimum {wave name from to} {
    set best {}
    foreach {x y} [Window $wave $name $from $to] {
        if {$best eq "" || $y < $best} {
            set best $y
        }
    }
    return $best
}

# Trapezoidal integral over x of the product of the named columns
proc wave::integral {wave names from to} {
    if {[llength $names] == 0} {
        return -code error "no vectors to integrate"
    }
    set product {}
    foreach name $names {
        set k 0
        foreach {x y} [Window $wave $name $from $to] {
            if {[llength $product] <= $k} {
                lappend product $x $y
            } else {
                lset product $k+1 [expr {[lindex $product $k+1] * $y}]
            }
            incr k 2
        }
    }
    set sum 0.0
    set previous {}
    foreach {x y} $product {
        if {$previous ne ""} {
            lassign $previous xp yp
            set sum [expr {$sum + 0.5 * ($y + $yp) * ($x - $xp)}]
        }
        set previous [list $x $y]
    }
    return $sum
}
