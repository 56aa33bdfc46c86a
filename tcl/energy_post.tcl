namespace eval energy {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $energy::root tcl wave.tcl]
source [file join $energy::root tcl stim.tcl]
source [file join $energy::root tcl run_env.tcl]
source [file join $energy::root tcl predict_margin_post.tcl]

# BENCHES
# Each bench's data file, the supplies of its shared parts and the clock edge
# that opens a search. A precharge-high line is restored by the precharge of
# the search after it, so a conventional search runs from its falling edge
# to the next one. The run ends before the fifth falling edge, so the
# conventional bench has three searches.

proc energy::bench {name} {
    switch -- $name {
        predict {
            dict create data energy.dat edge rise searches 4 \
                shared {search_lines vvdd_sl timing vvddt bias vvdd_bias rest vvdd}
        }
        conventional {
            dict create data conventional.dat edge fall searches 3 \
                shared {search_lines vvdd_sl timing vvddt rest vvdd}
        }
        default {
            return -code error "unknown bench \"$name\": need predict or conventional"
        }
    }
}

# Part name and its source. Lines M, W and F have a controller and a sense
# amplifier supply each, named by row.
proc energy::parts {bench table} {
    set parts [dict get $bench shared]
    foreach role {m w f} {
        set r [dict get $table line_$role]
        dict set parts ctrl_$role vvdd_ctrl$r
        dict set parts sa_$role vvdd_sa$r
    }
    return $parts
}

# SEARCH WINDOWS
# Each search runs from its opening edge to the next search's. The last
# rising-edge window is closed one period on and must end within the run.

proc energy::windows {wave table vdd bench} {
    set period [dict get $table clock_period]
    set count [dict get $bench searches]
    set edges [lmap search [slice_searches $wave $table $vdd {}] {
        dict get $search [dict get $bench edge]
    }]
    if {[llength $edges] < $count} {
        return -code error "[llength $edges] searches in the table, $count needed"
    }
    set windows {}
    for {set k 0} {$k < $count} {incr k} {
        set from [lindex $edges $k]
        if {$k + 1 < [llength $edges]} {
            set to [lindex $edges $k+1]
        } else {
            set to [expr {$from + $period}]
            if {$to > [wave::last $wave]} {
                return -code error "search $k ends after the run"
            }
        }
        lappend windows [list $from $to]
    }
    return $windows
}

# Energy delivered by a DC supply of vdd over a window, in joules. ngspice
# gives a source's current from its plus terminal through the source, so a
# supply that delivers power reads negative.
proc energy::delivered {wave source vdd window} {
    lassign $window from to
    expr {-$vdd * [wave::integral $wave [list i($source)] $from $to]}
}

# Energy of every part in every search, as a dict of part to list by search
proc energy::table {wave table vdd {bench {}}} {
    if {$bench eq ""} {
        set bench [bench predict]
    }
    set windows [windows $wave $table $vdd $bench]
    set result [dict create]
    dict for {part source} [parts $bench $table] {
        dict set result $part [lmap window $windows {delivered $wave $source $vdd $window}]
    }
    return $result
}

proc energy::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# SUMMARY
# The matched line and the cut line are M and W of search 1, where M matches
# after a one-bit miss and W misses on column 15 alone after matching search
# 0. The 16-bit miss is F in search 2, which follows a 15-bit miss. A slice
# is a line's controller and its own sense amplifier.

proc energy::at {energies part k} {
    lindex [dict get $energies $part] $k
}

proc energy::summary {energies} {
    set matched [at $energies ctrl_m 1]
    if {$matched <= 0} {
        return -code error "matched line draws no energy"
    }
    set cut [at $energies ctrl_w 1]
    set full_miss [at $energies ctrl_f 2]
    set sense_match [at $energies sa_m 1]
    set sense_miss [at $energies sa_w 1]
    set sense_full_miss [at $energies sa_f 2]
    set means [dict create controllers_pj 0.0 sense_pj 0.0]
    set total 0.0
    dict for {part values} $energies {
        set mean [expr {1e12 * [mean $values]}]
        set total [expr {$total + $mean}]
        switch -glob -- $part {
            ctrl_* { dict set means controllers_pj [expr {[dict get $means controllers_pj] + $mean}] }
            sa_* { dict set means sense_pj [expr {[dict get $means sense_pj] + $mean}] }
            default { dict set means ${part}_pj $mean }
        }
    }
    dict create {*}$means \
        total_pj $total \
        matched_line_pj [expr {1e12 * $matched}] \
        cut_line_pj [expr {1e12 * $cut}] \
        full_miss_line_pj [expr {1e12 * $full_miss}] \
        sense_match_pj [expr {1e12 * $sense_match}] \
        sense_miss_pj [expr {1e12 * $sense_miss}] \
        matched_slice_pj [expr {1e12 * ($matched + $sense_match)}] \
        cut_slice_pj [expr {1e12 * ($cut + $sense_miss)}] \
        full_miss_slice_pj [expr {1e12 * ($full_miss + $sense_full_miss)}] \
        cut_to_matched [expr {$cut / $matched}] \
        cut_to_matched_slice [expr {($cut + $sense_miss) / ($matched + $sense_match)}]
}

# CONVENTIONAL DECISIONS
# The conventional controller is judged in the same run: every MATCH right,
# every line of M, W and F precharged to 98% of VDD within its high phase,
# and SAE late enough for each one-bit miss to have fallen below VREF.

# Longest time from the rising edge to a line reaching 98% of VDD
proc energy::precharge_time {wave table searches vdd} {
    set level [expr {0.98 * $vdd}]
    set worst 0.0
    set k 0
    foreach search $searches {
        dict with search {}
        foreach role {m w f} {
            set node [predict_margin::line [dict get $table line_$role]]
            if {[wave::value $wave $node $rise] >= $level} {
                continue
            }
            if {[catch {wave::cross $wave $node $level rise $rise $fall} time]} {
                return -code error "line [string toupper $role] is not precharged by the falling edge of search $k"
            }
            set worst [expr {max($worst, $time - $rise)}]
        }
        incr k
    }
    return $worst
}

# Smallest VREF minus line at SAE over the one-bit misses of M, W and F
proc energy::miss_below_vref {wave table searches} {
    set margins [predict_margin::minus_vref $wave $table $searches 1]
    if {[llength $margins] == 0} {
        return -code error "no one-bit miss among lines M, W and F"
    }
    expr {-[tcl::mathfunc::max {*}$margins]}
}

proc energy::sae_delay {searches} {
    tcl::mathfunc::max {*}[lmap search $searches {
        expr {[dict get $search sae] - [dict get $search fall]}
    }]
}

# Falling clock edge to MATCH of line W falling through vdd/2 in search 1
proc energy::miss_delay {wave table searches vdd} {
    set search [lindex $searches 1]
    set fall [dict get $search fall]
    set until [expr {$fall + [dict get $table clock_period]}]
    set node v(match[dict get $table line_w])
    expr {[wave::cross $wave $node [expr {$vdd / 2}] fall $fall $until] - $fall}
}

proc energy::decisions {wave table vdd} {
    set searches [slice_searches $wave $table $vdd {sae v(sae)}]
    dict create \
        wrong_decisions [predict_margin::wrong_decisions $wave $table $searches $vdd] \
        precharge_ns [expr {1e9 * [precharge_time $wave $table $searches $vdd]}] \
        sae_delay_ns [expr {1e9 * [sae_delay $searches]}] \
        miss_delay_ns [expr {1e9 * [miss_delay $wave $table $searches $vdd]}] \
        miss_below_vref_mv [expr {1e3 * [miss_below_vref $wave $table $searches]}] \
        match_above_vref_mv [expr {1e3 * [predict_margin::match_minus_vref $wave $table $searches]}]
}

# MAIN

proc energy::figures {directory vdd name} {
    set bench [bench $name]
    set table [stim::leading_searches [stim::slice_table] 4]
    set wave [wave::read [file join $directory [dict get $bench data]]]
    if {[dict get $wave scale] ne "time"} {
        return -code error "[dict get $bench data] does not start with time"
    }
    set energies [table $wave $table $vdd $bench]

    set figures {}
    dict for {part values} $energies {
        set k 0
        foreach value $values {
            lappend figures [format %s_s%d_pj $part $k] [format %.4f [expr {1e12 * $value}]]
            incr k
        }
    }
    dict for {figure value} [summary $energies] {
        lappend figures $figure [format %.4f $value]
    }
    if {$name eq "conventional"} {
        dict for {figure value} [decisions $wave $table $vdd] {
            lappend figures $figure [format %.4g $value]
        }
    }
    return $figures
}

proc energy::main {arguments} {
    if {[llength $arguments] > 1} {
        return -code error "usage: tclsh tcl/energy_post.tcl ?predict|conventional?"
    }
    set name [expr {[llength $arguments] ? [lindex $arguments 0] : "predict"}]
    foreach {figure value} [figures [setting SIGNOFF_DIR] [supply] $name] {
        puts "$figure = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {energy::main $argv} message]} {
        puts stderr "energy_post: $message"
        exit 1
    }
}
