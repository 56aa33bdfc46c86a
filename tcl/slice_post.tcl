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

# The timed searches, each checked to take line W from a match to a miss
proc timed_searches {table} {
    set keys [dict get $table keys]
    set w [lindex [dict get $table entries] [dict get $table line_w]]
    foreach k [dict get $table timed] {
        if {$k < 1 || ![tcam::matches $w [lindex $keys $k-1]] || [tcam::matches $w [lindex $keys $k]]} {
            return -code error "search $k does not take line W from a match to a miss"
        }
    }
    dict get $table timed
}

# Figure name of a timed search, by its duty
proc delay_name {table k} {
    set percent [expr {round(100 * [lindex [dict get $table duties] $k])}]
    if {$percent == 50} {
        return eval_delay_ns
    }
    return eval_delay_${percent}_ns
}

# Line W's MATCH falls after CLK falls. A slow decision may run into the
# next search, up to its own falling edge.
proc eval_delay {wave table searches vdd k} {
    set fall [dict get [lindex $searches $k] fall]
    if {$k + 1 < [llength $searches]} {
        set next [dict get [lindex $searches $k+1] fall]
    } else {
        set next [expr {min($fall + [dict get $table clock_period], [wave::last $wave])}]
    }
    set name v(match[dict get $table line_w])
    if {[catch {wave::cross $wave $name [expr {$vdd / 2}] fall $fall $next} done]} {
        return -code error "search $k: $done"
    }
    expr {$done - $fall}
}

# Line M minus line W at SAE, the smallest over the timed searches
proc sense_margin {wave table searches} {
    set worst {}
    foreach k [timed_searches $table] {
        set sae [dict get [lindex $searches $k] sae]
        set margin [expr {[wave::value $wave [line [dict get $table line_m]] $sae]
                          - [wave::value $wave [line [dict get $table line_w]] $sae]}]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    return $worst
}

# Trip point minus line W at PREDICT, the smallest over the timed searches
proc predict_miss_margin {wave table searches trip} {
    set worst {}
    foreach k [timed_searches $table] {
        set predict [dict get [lindex $searches $k] predict]
        set margin [expr {$trip - [wave::value $wave [line [dict get $table line_w]] $predict]}]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    return $worst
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

# Line voltage where TRIP of line r falls through vdd/2 in a search. TRIP is
# still low from a previous match at the rising edge, so it must first rise
# during reset. A TRIP that never falls means that the line never reached
# that level, so the line's highest level in the search stands in, which
# leaves the margin at or below zero.
proc dynamic_trip {wave r search vdd} {
    set half [expr {$vdd / 2}]
    set name v(xmacro.trip$r)
    set start [dict get $search rise]
    set end [dict get $search capture]
    set low [expr {[wave::value $wave $name $start] <= $half}]
    try {
        if {$low} {
            set start [wave::cross $wave $name $half rise $start $end]
        }
        set time [wave::cross $wave $name $half fall $start $end]
    } trap {} {message} {
        if {![string match "*does not*" $message]} {
            return -code error $message
        }
        return [wave::maximum $wave [line $r] [dict get $search rise] $end]
    }
    wave::value $wave [line $r] $time
}

# Each matched line at PREDICT minus the level at which its own TRIP fell,
# so the trip inverter's lag is counted
proc dynamic_margin {wave table searches vdd} {
    set worst {}
    set k 0
    foreach search $searches {
        foreach r [lindex [matching $table $k] 0] {
            try {
                set crossing [dynamic_trip $wave $r $search $vdd]
            } on error message {
                return -code error "search $k, line $r: $message"
            }
            set margin [expr {[wave::value $wave [line $r] [dict get $search predict]] - $crossing}]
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

# Over every search, up to the capture edge of the last one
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

# Time from PREDICT, or the replica line, falling below 0.1 vdd to RST
# falling through vdd/2, the smallest over the searches. PREDICT is looked
# for from half a period before the rising edge, as in clear_times, and the
# replica line from the edge.
proc reset_lead {wave table searches vdd {replica 0}} {
    set worst {}
    set k 0
    foreach search $searches {
        try {
            lassign [clear_times $wave $table $search $vdd v(xmacro.predict) v(xmacro.rst)] low reset
            if {$replica} {
                set low [wave::cross $wave v(xmacro.ml_rep) [expr {0.1 * $vdd}] fall \
                             [dict get $search rise] [dict get $search fall]]
            }
        } on error message {
            return -code error "search $k: $message"
        }
        set lead [expr {$reset - $low}]
        if {$worst eq "" || $lead < $worst} {
            set worst $lead
        }
        incr k
    }
    return $worst
}

# RST must outlast the clearing of PREDICT, the one strobe net of the 16 line
# slices
proc predict_clear {wave table searches vdd} {
    reset_lead $wave $table $searches $vdd
}

# The replica line must be empty well before RST lets go, or the strobe
# fires early
proc replica_reset {wave table searches vdd} {
    reset_lead $wave $table $searches $vdd 1
}

# Highest PREDICT while every line is still empty, from its clear until the
# replica line crosses the trip point
proc predict_runt {wave table searches vdd trip} {
    set worst {}
    set k 0
    foreach search $searches {
        try {
            set reset [lindex [clear_times $wave $table $search $vdd v(xmacro.predict) v(xmacro.rst)] 1]
            set tripped [wave::cross $wave v(xmacro.ml_rep) $trip rise \
                             $reset [dict get $search capture]]
            set high [runt_height $wave $table $search $vdd v(xmacro.predict) v(xmacro.rst) $tripped]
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

    set figures {}
    foreach k [timed_searches $table] {
        lappend figures [delay_name $table $k] \
            [format %.4f [expr {1e9 * [eval_delay $wave $table $searches $vdd $k]}]]
    }
    lappend figures \
        margin_mv [format %.2f [expr {1e3 * [sense_margin $wave $table $searches]}]] \
        miss_peak_v [format %.4f [miss_peak $wave $table $searches $vdd]] \
        trip_v [format %.4f $trip] \
        predict_miss_margin_mv [format %.2f [expr {1e3 * [predict_miss_margin $wave $table $searches $trip]}]] \
        predict_match_margin_mv [format %.2f [expr {1e3 * [predict_match_margin $wave $table $searches $trip]}]] \
        dynamic_margin_mv [format %.2f [expr {1e3 * [dynamic_margin $wave $table $searches $vdd]}]] \
        match_minus_vref_mv [format %.2f [expr {1e3 * [match_minus_vref $wave $table $searches]}]] \
        vbp_excursion_mv [format %.2f [expr {1e3 * [vbp_excursion $wave $searches]}]] \
        decisions_correct [decisions $wave $table $searches $vdd] \
        predict_clear_ps [format %.1f [expr {1e12 * [predict_clear $wave $table $searches $vdd]}]] \
        predict_runt_pct [format %.1f [expr {100 * [predict_runt $wave $table $searches $vdd $trip] / $vdd}]] \
        replica_reset_ps [format %.1f [expr {1e12 * [replica_reset $wave $table $searches $vdd]}]] \
        cpu_s [format %.2f [cpu_seconds [file join $directory cpu.txt]]]

    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[catch main message]} {
    puts stderr "slice_post: $message"
    exit 1
}
