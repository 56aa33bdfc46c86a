set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl wave.tcl]
source [file join $root tcl stim.tcl]
source [file join $root tcl run_env.tcl]

proc line {r} {
    return "v(xmacro.ml$r)"
}

# SEARCH EVENTS
# Clock edges, PREDICT and SAE of every search, each found within its own
# cycle, and the capture edge where the encoder registers the search: the
# next rising clock edge

proc search_events {wave table vdd} {
    set period [dict get $table clock_period]
    set searches {}
    set k 0
    foreach search [slice_searches $wave $table $vdd \
                        {predict v(xmacro.predict) sae v(xmacro.sae)}] {
        set limit [expr {[lindex [stim::slice_edges $table] $k] + 1.25 * $period}]
        if {[catch {wave::cross $wave v(clk) [expr {$vdd / 2}] rise \
                        [dict get $search fall] $limit} capture]} {
            return -code error "search $k: $capture"
        }
        lappend searches [dict set search capture $capture]
        incr k
    }
    return $searches
}

# Lines of search k that match its key, and the rest
proc matching {table k} {
    set key [lindex [dict get $table keys] $k]
    set hits {}
    set misses {}
    set r 0
    foreach pattern [dict get $table entries] {
        if {[tcam::matches $pattern $key]} {
            lappend hits $r
        } else {
            lappend misses $r
        }
        incr r
    }
    list $hits $misses
}

# FIGURES

# The decision must come before the next search evaluates
proc eval_delay {wave table searches vdd} {
    set fall [dict get [lindex $searches 1] fall]
    set next [dict get [lindex $searches 2] fall]
    set name v(match[dict get $table line_w])
    if {[catch {wave::cross $wave $name [expr {$vdd / 2}] fall $fall $next} done]} {
        return -code error "search 1: $done"
    }
    expr {$done - $fall}
}

proc sense_margin {wave table searches} {
    set sae [dict get [lindex $searches 1] sae]
    expr {[wave::value $wave [line [dict get $table line_m]] $sae]
          - [wave::value $wave [line [dict get $table line_w]] $sae]}
}

# Precharge peak of every mismatched line. A line that matched the previous
# key is still at vdd on the clock edge, so its window opens only once reset
# has taken it below 0.1 vdd. A line that never gets there is judged over
# the whole window.
proc miss_peak {wave table searches vdd} {
    set peak {}
    set k 0
    foreach search $searches {
        set rise [dict get $search rise]
        set sae [dict get $search sae]
        foreach r [lindex [matching $table $k] 1] {
            set open $rise
            if {[wave::value $wave [line $r] $rise] > 0.1 * $vdd
                && ![catch {wave::cross $wave [line $r] [expr {0.1 * $vdd}] fall $rise $sae} time]} {
                set open $time
            }
            set high [wave::maximum $wave [line $r] $open $sae]
            if {$peak eq "" || $high > $peak} {
                set peak $high
            }
        }
        incr k
    }
    return $peak
}

# Line voltage where the trip inverter output falls through vdd/2
proc trip_point {path vdd} {
    set wave [wave::read $path]
    if {[catch {wave::cross $wave v(trip_dc) [expr {$vdd / 2}] fall [wave::first $wave]} x]} {
        return -code error "trip inverter: $x"
    }
    return $x
}

proc predict_match_margin {wave table searches trip} {
    set worst {}
    set k 0
    foreach search $searches {
        foreach r [lindex [matching $table $k] 0] {
            set margin [expr {[wave::value $wave [line $r] [dict get $search predict]] - $trip}]
            if {$worst eq "" || $margin < $worst} {
                set worst $margin
            }
        }
        incr k
    }
    return $worst
}

proc match_minus_vref {wave table searches} {
    set worst {}
    set k 0
    foreach search $searches {
        set sae [dict get $search sae]
        set vref [wave::value $wave v(vref) $sae]
        foreach r [lindex [matching $table $k] 0] {
            set margin [expr {[wave::value $wave [line $r] $sae] - $vref}]
            if {$worst eq "" || $margin < $worst} {
                set worst $margin
            }
        }
        incr k
    }
    return $worst
}

# Over the four searches, up to the capture edge of the last one
proc vbp_excursion {wave searches} {
    set start [dict get [lindex $searches 0] rise]
    set end [dict get [lindex $searches end] capture]
    set base [wave::value $wave v(xmacro.vbp) $start]
    expr {max([wave::maximum $wave v(xmacro.vbp) $start $end] - $base,
              $base - [wave::minimum $wave v(xmacro.vbp) $start $end])}
}

# MATCH is judged where the encoder's flip-flop must hold it: at the capture
# edge less its setup time
proc decisions {wave table searches vdd} {
    set setup [dict get $table capture_setup]
    set count 0
    set k 0
    foreach search $searches {
        set time [expr {[dict get $search capture] - $setup}]
        set hits [lindex [matching $table $k] 0]
        for {set r 0} {$r < 16} {incr r} {
            set high [expr {[wave::value $wave v(match$r) $time] > $vdd / 2}]
            if {$high == ($r in $hits)} {
                incr count
            }
        }
        incr k
    }
    return $count
}

# PREDICT below 0.1 vdd and RST falling through vdd/2 in one search. PREDICT
# is looked for from half a period before the rising clock edge, well after
# the previous search's own clearing.
proc clear_times {wave table search vdd} {
    set rise [dict get $search rise]
    set open [expr {max($rise - [dict get $table clock_period] / 2, [wave::first $wave])}]
    list [wave::cross $wave v(xmacro.predict) [expr {0.1 * $vdd}] fall $open [dict get $search fall]] \
        [wave::cross $wave v(xmacro.rst) [expr {$vdd / 2}] fall $rise [dict get $search fall]]
}

# RST must outlast the clearing of PREDICT, the one strobe net of the 16 line
# slices. Each search gives the time from PREDICT below 0.1 vdd to RST
# falling, and the smallest is kept.
proc predict_clear {wave table searches vdd} {
    set worst {}
    set k 0
    foreach search $searches {
        try {
            lassign [clear_times $wave $table $search $vdd] low reset
        } on error message {
            return -code error "search $k: $message"
        }
        set clear [expr {$reset - $low}]
        if {$worst eq "" || $clear < $worst} {
            set worst $clear
        }
        incr k
    }
    return $worst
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

# Highest PREDICT while every line is still empty, from its clear until the
# replica line crosses the trip point. The window opens at PREDICT's lowest
# point between its clear and RST falling, so the tail of the clearing edge
# is left out. If RST falls first, the window opens at the clear.
proc predict_runt {wave table searches vdd trip} {
    set worst {}
    set k 0
    foreach search $searches {
        try {
            lassign [clear_times $wave $table $search $vdd] low reset
            set start [lowest_time $wave v(xmacro.predict) $low [expr {max($low, $reset)}]]
            set tripped [wave::cross $wave v(xmacro.ml_rep) $trip rise \
                             $reset [dict get $search capture]]
            set high [wave::maximum $wave v(xmacro.predict) $start $tripped]
        } on error message {
            return -code error "search $k: $message"
        }
        if {$worst eq "" || $high > $worst} {
            set worst $high
        }
        incr k
    }
    return $worst
}

# MAIN

proc main {} {
    set directory [setting SIGNOFF_DIR]
    set vdd [supply]
    set table [stim::slice_table]

    set wave [wave::read [file join $directory slice.dat]]
    if {[dict get $wave scale] ne "time"} {
        return -code error "slice.dat does not start with time"
    }
    set trip [trip_point [file join $directory trip_dc.dat] $vdd]
    set searches [search_events $wave $table $vdd]
    set predict [dict get [lindex $searches 1] predict]
    set line_w [line [dict get $table line_w]]

    set figures [list \
        eval_delay_ns [format %.4f [expr {1e9 * [eval_delay $wave $table $searches $vdd]}]] \
        margin_mv [format %.2f [expr {1e3 * [sense_margin $wave $table $searches]}]] \
        miss_peak_v [format %.4f [miss_peak $wave $table $searches $vdd]] \
        trip_v [format %.4f $trip] \
        predict_miss_margin_mv [format %.2f [expr {1e3 * ($trip - [wave::value $wave $line_w $predict])}]] \
        predict_match_margin_mv [format %.2f [expr {1e3 * [predict_match_margin $wave $table $searches $trip]}]] \
        match_minus_vref_mv [format %.2f [expr {1e3 * [match_minus_vref $wave $table $searches]}]] \
        vbp_excursion_mv [format %.2f [expr {1e3 * [vbp_excursion $wave $searches]}]] \
        decisions_correct [decisions $wave $table $searches $vdd] \
        predict_clear_ps [format %.1f [expr {1e12 * [predict_clear $wave $table $searches $vdd]}]] \
        predict_runt_pct [format %.1f [expr {100 * [predict_runt $wave $table $searches $vdd $trip] / $vdd}]] \
        cpu_s [format %.2f [cpu_seconds [file join $directory cpu.txt]]]]

    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[catch main message]} {
    puts stderr "slice_post: $message"
    exit 1
}
