namespace eval stim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $stim::root tcl tcam_ref.tcl]

# TABLES

# Sources a table file in its own interpreter and returns the named array as a dict
proc stim::table {path name} {
    if {![file readable $path]} {
        return -code error "cannot read $path"
    }
    set child [interp create]
    try {
        $child eval [list source $path]
        if {![$child eval [list array exists $name]]} {
            return -code error "$path sets no array $name"
        }
        set table [$child eval [list array get $name]]
    } finally {
        interp delete $child
    }
    return $table
}

# The search bench's table, or another file that sets the same array
proc stim::search_table {{file search_table.tcl}} {
    variable root
    set table [table [file join $root benches $file] search]
    Check $table 16 16
    dict set table file $file
    return $table
}

proc stim::slice_table {} {
    variable root
    set table [table [file join $root benches slice_table.tcl] slice]
    Check $table 16 8
    CheckSearches $table
    return $table
}

# The first count searches of the slice table, for the benches that judge
# the 50% searches alone
proc stim::leading_searches {table count} {
    foreach field {keys duties} {
        dict set table $field [lrange [dict get $table $field] 0 $count-1]
    }
    dict set table timed [lmap k [dict get $table timed] {expr {$k < $count ? $k : [continue]}}]
    return $table
}

# Each search's duty, the held key and the timed searches
proc stim::CheckSearches {table} {
    foreach field {duties held_key timed} {
        if {![dict exists $table $field]} {
            return -code error "table has no $field"
        }
    }
    set count [llength [dict get $table keys]]
    set duties [dict get $table duties]
    if {[llength $duties] != $count} {
        return -code error "table needs $count duties"
    }
    foreach duty $duties {
        if {![string is double -strict $duty] || $duty <= 0.2 || $duty >= 0.8} {
            return -code error "bad clock duty \"$duty\": need a share between 0.2 and 0.8"
        }
    }
    foreach k [concat [list [dict get $table held_key]] [dict get $table timed]] {
        if {![string is integer -strict $k] || $k < 0 || $k >= $count} {
            return -code error "bad search index \"$k\""
        }
    }
}

proc stim::Check {table entries keys} {
    foreach field {entries keys} count [list $entries $keys] {
        if {![dict exists $table $field]} {
            return -code error "table has no $field"
        }
        if {[llength [dict get $table $field]] != $count} {
            return -code error "table needs $count $field"
        }
    }
    foreach pattern [dict get $table entries] {
        tcam::check_pattern $pattern
    }
    foreach key [dict get $table keys] {
        tcam::check_key $key
    }
}

# TIMING

proc stim::write_end {table} {
    dict with table {
        expr {$write_start + 32 * $write_slot}
    }
}

# Rising clock edges, at the 50% point
proc stim::search_edges {table} {
    set first [expr {[write_end $table] + [dict get $table clock_gap]}]
    set edges {}
    for {set k 0} {$k < [dict get $table clock_edges]} {incr k} {
        lappend edges [expr {$first + $k * [dict get $table clock_period]}]
    }
    return $edges
}

proc stim::slice_edges {table} {
    set edges {}
    for {set k 0} {$k < [llength [dict get $table keys]]} {incr k} {
        lappend edges [expr {[dict get $table first_edge] + $k * [dict get $table clock_period]}]
    }
    return $edges
}

# The key that the search bench holds before edge 0
proc stim::search_initial_key {} {
    string repeat 0 16
}

# Search-line bits that change per search on average, counted from the key
# held before the first search
proc stim::key_toggles {keys initial} {
    if {[llength $keys] == 0} {
        return -code error "no keys"
    }
    tcam::check_key $initial
    set count 0
    set previous $initial
    foreach key $keys {
        tcam::check_key $key
        foreach a [split $previous ""] b [split $key ""] {
            if {$a ne $b} {
                incr count
            }
        }
        set previous $key
    }
    expr {double($count) / [llength $keys]}
}

proc stim::search_stop {table} {
    expr {[lindex [search_edges $table] end] + [dict get $table stop_after]}
}

proc stim::slice_stop {table} {
    expr {[lindex [slice_edges $table] end] + [dict get $table stop_after]}
}

# SOURCES

proc stim::Time {seconds} {
    set text [string trimright [format %.4f [expr {$seconds * 1e9}]] 0]
    return "[string trimright $text .]n"
}

proc stim::Step {seconds} {
    return "[format %g [expr {round($seconds * 1e15) / 1e3}]]p"
}

proc stim::Level {bit} {
    expr {$bit ? "{vdd}" : "0"}
}

# Events are {time bit} pairs at the 50% point of each edge. The result is a
# source and its series resistor into node.
proc stim::pwl {node initial events ramp ohms} {
    set points [list 0 [Level $initial]]
    set level $initial
    set previous 0
    foreach event [lsort -real -index 0 $events] {
        lassign $event time bit
        if {$bit == $level} {
            continue
        }
        set start [expr {$time - $ramp / 2}]
        if {$start <= $previous} {
            return -code error "edges of $node overlap at [Time $time]"
        }
        lappend points [Time $start] [Level $level] [Time [expr {$time + $ramp / 2}]] [Level $bit]
        set level $bit
        set previous [expr {$time + $ramp / 2}]
    }

    set lines {}
    set line "v$node ${node}_src 0 PWL("
    set count 0
    foreach {time value} $points {
        if {$count > 0 && $count % 6 == 0} {
            lappend lines [string trimright $line]
            set line "+"
        }
        append line " $time $value"
        incr count
    }
    lappend lines "[string trimright $line] )"
    lappend lines "r$node ${node}_src $node $ohms"
    join $lines "\n"
}

proc stim::dc {node ohms} {
    return "v$node ${node}_src 0 0\nr$node ${node}_src $node $ohms"
}

# Per-column events of a sequence of 16-bit words, each taking effect at its time
# CLK high from each edge for duty of the period, one duty for every edge or one each
proc stim::clock_events {edges period duty} {
    if {[llength $duty] == 1} {
        set duty [lrepeat [llength $edges] $duty]
    }
    if {[llength $duty] != [llength $edges]} {
        return -code error "[llength $edges] edges but [llength $duty] duties"
    }
    set events {}
    foreach edge $edges share $duty {
        lappend events [list $edge 1] [list [expr {$edge + $period * $share}] 0]
    }
    return $events
}

proc stim::Columns {words times} {
    set events [dict create]
    for {set column 0} {$column < 16} {incr column} {
        dict set events $column {}
    }
    foreach word $words time $times {
        for {set column 0} {$column < 16} {incr column} {
            dict lappend events $column [list $time [tcam::bit $word $column]]
        }
    }
    return $events
}

# SEARCH BENCH

proc stim::search_deck {table} {
    dict with table {}
    set edges [search_edges $table]
    set lines [list "* generated by tcl/stim.tcl from benches/[dict get $table file]"]

    lappend lines "" "* SUPPLIES"
    foreach source {vvdd vvddt} node {vdd vddt} {
        lappend lines "$source $node 0 PWL(0 0 [Time $supply_ramp] {vdd})"
    }

    lappend lines "" "* CLOCK"
    lappend lines [pwl clk 0 [clock_events $edges $clock_period 0.5] $edge_ramp $source_ohms]

    lappend lines "" "* ENCODER RESET"
    set release [expr {[lindex $edges 0] - $reset_lead}]
    lappend lines [pwl rst_n 0 [list [list $release 1]] $edge_ramp $source_ohms]

    lappend lines "" "* KEY"
    set times {}
    foreach edge [lrange $edges 0 [llength $keys]-1] {
        lappend times [expr {$edge + $key_delay}]
    }
    set events [Columns $keys $times]
    set initial [search_initial_key]
    for {set column 0} {$column < 16} {incr column} {
        lappend lines [pwl key$column [tcam::bit $initial $column] \
            [dict get $events $column] $edge_ramp $source_ohms]
    }

    # Slots 0 to 15 write each entry's complement and slots 16 to 31 the
    # entry, so that every storage node is driven to both levels.
    set xwords {}
    set ywords {}
    set starts {}
    set wordline [dict create]
    for {set slot 0} {$slot < 32} {incr slot} {
        set row [expr {$slot % 16}]
        set pattern [lindex $entries $row]
        if {$slot < 16} {
            set pattern [tcam::complement $pattern]
        }
        lassign [tcam::planes $pattern] xs ys
        lappend xwords [join [lreverse $xs] ""]
        lappend ywords [join [lreverse $ys] ""]
        set start [expr {$write_start + $slot * $write_slot}]
        lappend starts $start
        dict lappend wordline $row [list [expr {$start + $wordline_on}] 1] \
            [list [expr {$start + $wordline_off}] 0]
    }

    lappend lines "" "* WORDLINE SELECT"
    for {set row 0} {$row < 16} {incr row} {
        lappend lines [pwl wl_sel$row 0 [dict get $wordline $row] $edge_ramp $source_ohms]
    }

    lappend lines "" "* WRITE DATA"
    foreach plane {wdx wdy} words [list $xwords $ywords] {
        set events [Columns $words $starts]
        for {set column 0} {$column < 16} {incr column} {
            lappend lines [pwl $plane$column 0 [dict get $events $column] $edge_ramp $source_ohms]
        }
    }

    lappend lines "" "* ANALYSIS" ".tran [Step $time_step] [Time [search_stop $table]]"
    join $lines "\n"
}

# SLICE BENCH

proc stim::slice_deck {table} {
    dict with table {}
    set edges [slice_edges $table]
    set lines [list "* generated by tcl/stim.tcl from benches/slice_table.tcl"]

    lappend lines "" "* SUPPLIES"
    foreach source {vvdd vvddt} node {vdd vddt} {
        lappend lines "$source $node 0 {vdd}"
    }

    # The clock rises once more after the last search, the encoder's capture edge
    lappend lines "" "* CLOCK"
    set events [clock_events $edges $clock_period $duties]
    lappend events [list [expr {[lindex $edges end] + $clock_period}] 1]
    lappend lines [pwl clk 0 $events $edge_ramp $source_ohms]

    # The key starts at key 3, so search 0 sees every search line switch
    lappend lines "" "* KEY"
    set times {}
    foreach edge $edges {
        lappend times [expr {$edge + $key_delay}]
    }
    set events [Columns $keys $times]
    set initial [lindex $keys $held_key]
    for {set column 0} {$column < 16} {incr column} {
        lappend lines [pwl key$column [tcam::bit $initial $column] \
            [dict get $events $column] $edge_ramp $source_ohms]
    }

    lappend lines "" "* WRITE PORT IDLE"
    foreach prefix {wl_sel wdx wdy} {
        for {set column 0} {$column < 16} {incr column} {
            lappend lines [dc $prefix$column $source_ohms]
        }
    }

    # Skip the operating point: the macro's latches make it crawl through gmin
    # stepping, and the .ic table with DC supplies gives a defined start.
    lappend lines "" "* ANALYSIS" ".tran [Step $time_step] [Time [slice_stop $table]] uic"
    join $lines "\n"
}

proc stim::slice_ic {table} {
    set lines [list "* generated by tcl/stim.tcl from benches/slice_table.tcl"]
    set row 0
    foreach pattern [dict get $table entries] {
        for {set column 0} {$column < 16} {incr column} {
            lassign [tcam::code [tcam::bit $pattern $column]] x y
            set cell "xmacro.xarray.xrow$row.xcell$column"
            set nodes {}
            foreach net {qx qxb qy qyb} bit [list $x [expr {!$x}] $y [expr {!$y}]] {
                lappend nodes "v($cell.$net)=[Level $bit]"
            }
            lappend lines ".ic [join $nodes { }]"
        }
        incr row
    }
    join $lines "\n"
}

# MAIN

proc stim::main {arguments} {
    if {[llength $arguments] != 1} {
        return -code error "usage: tclsh tcl/stim.tcl OUTPUT_DIRECTORY"
    }
    set directory [lindex $arguments 0]
    file mkdir $directory
    set search [search_table]
    set complement [search_table complement_table.tcl]
    set slice [slice_table]
    foreach {name text} [list search_stim.spice [search_deck $search] \
                             complement_stim.spice [search_deck $complement] \
                             slice_stim.spice [slice_deck $slice] \
                             slice_ic.spice [slice_ic $slice]] {
        set channel [open [file join $directory $name] w]
        puts $channel $text
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stim::main $argv} message]} {
        puts stderr "stim: $message"
        exit 1
    }
}
