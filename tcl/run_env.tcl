# SIGNOFF ENVIRONMENT
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return -code error "$name is not set"
    }
    return $::env($name)
}

proc supply {} {
    set vdd [setting SIGNOFF_VDD]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        return -code error "bad SIGNOFF_VDD \"$vdd\""
    }
    return $vdd
}

# FILES

proc read_text {path} {
    if {![file readable $path]} {
        return -code error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CPU TIME

# User plus system seconds of the ngspice run, from the cpu.txt that the deck
# writes: the clock tick rate on one line, then the process's /proc stat line
proc cpu_seconds {path} {
    if {![file readable $path]} {
        return -code error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] != 2} {
        return -code error "$path holds [llength $lines] lines, expected 2"
    }
    lassign $lines rate stat
    set rate [string trim $rate]
    if {![string is digit -strict $rate] || $rate == 0} {
        return -code error "$path: bad clock tick rate \"$rate\""
    }

    # The command name sits in parentheses and may hold spaces, so the
    # fields are counted from the last closing parenthesis, which ends field 2.
    if {![regexp {^\s*\d+ \(.*\) (.*)$} $stat -> rest]} {
        return -code error "$path: not a /proc stat line"
    }
    set fields [regexp -all -inline {\S+} $rest]
    if {[llength $fields] < 13} {
        return -code error "$path: stat line too short"
    }
    set user [lindex $fields 11]
    set system [lindex $fields 12]
    foreach ticks [list $user $system] {
        if {![string is digit -strict $ticks]} {
            return -code error "$path: bad tick count \"$ticks\""
        }
    }
    expr {double($user + $system) / $rate}
}

# SLICE SEARCHES

# Rising and falling clock edge of each search of the slice table, and the
# first rising crossing of each named strobe node after that search's edge,
# each found within its own cycle
proc slice_searches {wave table vdd strobes} {
    set half [expr {$vdd / 2}]
    set period [dict get $table clock_period]
    set searches {}
    set k 0
    foreach nominal [stim::slice_edges $table] {
        set end [expr {min($nominal + $period, [wave::last $wave])}]
        try {
            set rise [wave::cross $wave v(clk) $half rise \
                          [expr {max($nominal - $period / 4, [wave::first $wave])}] \
                          [expr {$nominal + $period / 4}]]
            set search [dict create rise $rise \
                            fall [wave::cross $wave v(clk) $half fall $rise $end]]
            dict for {name node} $strobes {
                dict set search $name [wave::cross $wave $node $half rise $rise $end]
            }
        } on error message {
            return -code error "search $k: $message"
        }
        lappend searches $search
        incr k
    }
    return $searches
}

# PREDICT CLEAR AND RUNT

# PREDICT below 0.1 vdd and RST falling through vdd/2 in one search. PREDICT
# is looked for from half a period before the rising clock edge, well after
# the previous search's own clearing.
proc clear_times {wave table search vdd predict rst} {
    set rise [dict get $search rise]
    set open [expr {max($rise - [dict get $table clock_period] / 2, [wave::first $wave])}]
    list [wave::cross $wave $predict [expr {0.1 * $vdd}] fall $open [dict get $search fall]] \
        [wave::cross $wave $rst [expr {$vdd / 2}] fall $rise [dict get $search fall]]
}

# Time of the lowest point of a window, the earliest if several are equal
proc lowest_time {wave name from to} {
    set time {}
    set best {}
    foreach {x y} [wave::Window $wave $name $from $to] {
        if {$best eq "" || $y < $best} {
            set time $x
            set best $y
        }
    }
    return $time
}

# Highest PREDICT from its clear until the replica trips. The window opens
# at PREDICT's lowest point between its clear and RST falling, so the tail of
# the clearing edge is left out. If RST falls first, the window opens at the
# clear.
proc runt_height {wave table search vdd predict rst tripped} {
    lassign [clear_times $wave $table $search $vdd $predict $rst] low reset
    set start [lowest_time $wave $predict $low [expr {max($low, $reset)}]]
    wave::maximum $wave $predict $start $tripped
}
