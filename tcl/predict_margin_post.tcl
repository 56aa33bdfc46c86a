namespace eval predict_margin {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $predict_margin::root tcl wave.tcl]
source [file join $predict_margin::root tcl stim.tcl]
source [file join $predict_margin::root tcl run_env.tcl]

proc predict_margin::line {r} {
    return "v(ml$r)"
}

# Lines M, W and F by role
proc predict_margin::roles {table} {
    dict create m [dict get $table line_m] w [dict get $table line_w] f [dict get $table line_f]
}

# SEARCH EVENTS
# Rising clock edge, falling edge, SAE and the replica's trip of each search,
# each within its own cycle. PREDICT is its first rise after the replica's
# TRIP falls, so that a runt before it is never taken as the strobe, and the
# runt is the highest PREDICT from its clear until that trip.

proc predict_margin::searches {wave table vdd} {
    set half [expr {$vdd / 2}]
    set searches {}
    set k 0
    foreach search [slice_searches $wave $table $vdd {sae v(sae)}] {
        set end [expr {min([dict get $search rise] + [dict get $table clock_period], [wave::last $wave])}]
        try {
            set reset [lindex [clear_times $wave $table $search $vdd v(predict) v(rst)] 1]
            set tripped [wave::cross $wave v(trip_rep) $half fall $reset $end]
            dict set search predict [wave::cross $wave v(predict) $half rise $tripped $end]
            dict set search runt [runt_height $wave $table $search $vdd v(predict) v(rst) $tripped]
        } on error message {
            return -code error "search $k: $message"
        }
        lappend searches $search
        incr k
    }
    return $searches
}

proc predict_margin::runt {searches} {
    tcl::mathfunc::max {*}[lmap search $searches {dict get $search runt}]
}

# TRIP POINTS
# Line voltage where the line's own TRIP falls through vdd/2 on the slow ramp.
# The run starts from zero by uic, so TRIP may first have to rise.

proc predict_margin::trip_point {wave r vdd} {
    set half [expr {$vdd / 2}]
    set name v(trip$r)
    set start [wave::first $wave]
    try {
        if {[wave::value $wave $name $start] <= $half} {
            set start [wave::cross $wave $name $half rise $start]
        }
        set time [wave::cross $wave $name $half fall $start]
    } on error message {
        return -code error "trip inverter of line $r: $message"
    }
    wave::value $wave [line $r] $time
}

proc predict_margin::trip_points {wave table vdd} {
    set trips [dict create]
    dict for {role r} [roles $table] {
        dict set trips $role [trip_point $wave $r $vdd]
    }
    return $trips
}

# Line voltage where TRIP of line r falls through vdd/2 during a search.
# TRIP is still low from a previous match at the rising edge, so it must
# first rise during RST.
proc predict_margin::dynamic_trip {wave r search vdd period} {
    set half [expr {$vdd / 2}]
    set name v(trip$r)
    set start [dict get $search rise]
    set end [expr {min($start + $period, [wave::last $wave])}]
    try {
        if {[wave::value $wave $name $start] <= $half} {
            set start [wave::cross $wave $name $half rise $start $end]
        }
        set time [wave::cross $wave $name $half fall $start $end]
    } on error message {
        return -code error "trip inverter of line $r: $message"
    }
    wave::value $wave [line $r] $time
}

# MARGINS
# Each real line in each search: a matched line above its trip point, or a
# one-bit miss below it, at PREDICT. Lines that miss on more bits are not
# margins. A matched line is also held against the level at which its TRIP
# fell in that search (kind dynamic). The result is a list of
# {role search kind margin}.

proc predict_margin::margins {wave table searches trips vdd} {
    set result {}
    set keys [dict get $table keys]
    set entries [dict get $table entries]
    set period [dict get $table clock_period]
    dict for {role r} [roles $table] {
        set trip [dict get $trips $role]
        set k 0
        foreach search $searches {
            set level [wave::value $wave [line $r] [dict get $search predict]]
            switch -- [tcam::mismatches [lindex $entries $r] [lindex $keys $k]] {
                0 {
                    lappend result [list $role $k match [expr {$level - $trip}]]
                    set crossing [dynamic_trip $wave $r $search $vdd $period]
                    lappend result [list $role $k dynamic [expr {$level - $crossing}]]
                }
                1 { lappend result [list $role $k miss [expr {$trip - $level}]] }
            }
            incr k
        }
    }
    return $result
}

# Each of lines M, W and F with the given number of mismatching bits,
# minus VREF, at SAE
proc predict_margin::minus_vref {wave table searches mismatches} {
    set margins {}
    set keys [dict get $table keys]
    set entries [dict get $table entries]
    set k 0
    foreach search $searches {
        set sae [dict get $search sae]
        dict for {role r} [roles $table] {
            if {[tcam::mismatches [lindex $entries $r] [lindex $keys $k]] == $mismatches} {
                lappend margins [expr {[wave::value $wave [line $r] $sae] - [wave::value $wave v(vref) $sae]}]
            }
        }
        incr k
    }
    return $margins
}

# Smallest matched line minus VREF at SAE
proc predict_margin::match_minus_vref {wave table searches} {
    set margins [minus_vref $wave $table $searches 0]
    if {[llength $margins] == 0} {
        return {}
    }
    tcl::mathfunc::min {*}$margins
}

# Smallest margin of the given kind, of one role or of all
proc predict_margin::worst {margins kind {role *}} {
    set worst {}
    foreach margin $margins {
        lassign $margin name k type value
        if {$type eq $kind && [string match $role $name]
            && ($worst eq "" || $value < $worst)} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        return -code error "no $kind margin for line $role"
    }
    return $worst
}

# DECISIONS
# MATCH of all 16 slices after each evaluation. The idle slices must read a miss.

proc predict_margin::wrong_decisions {wave table searches vdd} {
    set rows [dict values [roles $table]]
    set entries [dict get $table entries]
    set count 0
    set k 0
    foreach search $searches {
        set time [expr {[dict get $search fall] + [dict get $table decision_delay]}]
        set key [lindex [dict get $table keys] $k]
        for {set r 0} {$r < 16} {incr r} {
            set expected [expr {$r in $rows && [tcam::matches [lindex $entries $r] $key]}]
            set high [expr {[wave::value $wave v(match$r) $time] > $vdd / 2}]
            if {$high != $expected} {
                incr count
            }
        }
        incr k
    }
    return $count
}

# MAIN

proc predict_margin::figures {directory vdd} {
    set table [stim::leading_searches [stim::slice_table] 4]
    set wave [wave::read [file join $directory predict.dat]]
    set ramp [wave::read [file join $directory trip.dat]]
    foreach data [list $wave $ramp] {
        if {[dict get $data scale] ne "time"} {
            return -code error "[dict get $data file] does not start with time"
        }
    }

    set trips [trip_points $ramp $table $vdd]
    set searches [searches $wave $table $vdd]
    set margins [margins $wave $table $searches $trips $vdd]

    set figures {}
    foreach role {m w f} {
        lappend figures trip_${role}_v [format %.4f [dict get $trips $role]]
    }
    foreach role {m w f} {
        lappend figures match_margin_${role}_mv [format %.2f [expr {1e3 * [worst $margins match $role]}]]
    }
    foreach role {m w f} {
        lappend figures dynamic_margin_${role}_mv [format %.2f [expr {1e3 * [worst $margins dynamic $role]}]]
    }
    lappend figures miss_margin_w_mv [format %.2f [expr {1e3 * [worst $margins miss w]}]] \
        match_margin_mv [format %.2f [expr {1e3 * [worst $margins match]}]] \
        dynamic_margin_mv [format %.2f [expr {1e3 * [worst $margins dynamic]}]] \
        miss_margin_mv [format %.2f [expr {1e3 * [worst $margins miss]}]] \
        match_minus_vref_mv [format %.2f [expr {1e3 * [match_minus_vref $wave $table $searches]}]] \
        predict_runt_pct [format %.1f [expr {100 * [runt $searches] / $vdd}]] \
        wrong_decisions [wrong_decisions $wave $table $searches $vdd]
    return $figures
}

proc predict_margin::main {} {
    foreach {name value} [figures [setting SIGNOFF_DIR] [supply]] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch predict_margin::main message]} {
        puts stderr "predict_margin_post: $message"
        exit 1
    }
}
