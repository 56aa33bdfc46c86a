namespace eval energy {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $energy::root tcl wave.tcl]
source [file join $energy::root tcl stim.tcl]
source [file join $energy::root tcl run_env.tcl]

# SUPPLIES
# Part name and its source. Lines M, W and F have a controller and a sense
# amplifier supply each, named by row.

proc energy::parts {table} {
    set parts [dict create search_lines vvdd_sl timing vvddt bias vvdd_bias rest vvdd]
    foreach role {m w f} {
        set r [dict get $table line_$role]
        dict set parts ctrl_$role vvdd_ctrl$r
        dict set parts sa_$role vvdd_sa$r
    }
    return $parts
}

# Each search runs from its rising clock edge to the next, the last one for a period
proc energy::windows {wave table vdd} {
    set half [expr {$vdd / 2}]
    set period [dict get $table clock_period]
    set rises {}
    set k 0
    foreach nominal [stim::slice_edges $table] {
        if {[catch {wave::cross $wave v(clk) $half rise \
                        [expr {max($nominal - $period / 4, [wave::first $wave])}] \
                        [expr {$nominal + $period / 4}]} rise]} {
            return -code error "search $k: $rise"
        }
        lappend rises $rise
        incr k
    }
    set windows {}
    foreach from $rises to [lrange $rises 1 end] {
        if {$to eq ""} {
            set to [expr {$from + $period}]
            if {$to > [wave::last $wave]} {
                return -code error "search [expr {$k - 1}] ends after the run"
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
proc energy::table {wave table vdd} {
    set windows [windows $wave $table $vdd]
    set result [dict create]
    dict for {part source} [parts $table] {
        dict set result $part [lmap window $windows {delivered $wave $source $vdd $window}]
    }
    return $result
}

proc energy::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# SUMMARY
# The matched line and the cut line are M and W of search 1, where M matches
# and W misses on column 15 alone after matching search 0. The 16-bit miss
# is F in search 2, which follows a 15-bit miss.

proc energy::summary {energies} {
    set matched [lindex [dict get $energies ctrl_m] 1]
    set cut [lindex [dict get $energies ctrl_w] 1]
    if {$matched <= 0} {
        return -code error "matched line draws no energy"
    }
    dict create \
        search_lines_pj [expr {1e12 * [mean [dict get $energies search_lines]]}] \
        matched_line_pj [expr {1e12 * $matched}] \
        cut_line_pj [expr {1e12 * $cut}] \
        full_miss_line_pj [expr {1e12 * [lindex [dict get $energies ctrl_f] 2]}] \
        sense_match_pj [expr {1e12 * [lindex [dict get $energies sa_m] 1]}] \
        sense_miss_pj [expr {1e12 * [lindex [dict get $energies sa_w] 1]}] \
        timing_pj [expr {1e12 * [mean [dict get $energies timing]]}] \
        bias_pj [expr {1e12 * [mean [dict get $energies bias]]}] \
        rest_pj [expr {1e12 * [mean [dict get $energies rest]]}] \
        cut_to_matched [expr {$cut / $matched}]
}

# MAIN

proc energy::main {} {
    set directory [setting SIGNOFF_DIR]
    set vdd [supply]
    set table [stim::leading_searches [stim::slice_table] 4]
    set wave [wave::read [file join $directory energy.dat]]
    if {[dict get $wave scale] ne "time"} {
        return -code error "energy.dat does not start with time"
    }
    set energies [table $wave $table $vdd]

    dict for {part values} $energies {
        set k 0
        foreach value $values {
            puts [format "%s_s%d_pj = %.4f" $part $k [expr {1e12 * $value}]]
            incr k
        }
    }
    dict for {name value} [summary $energies] {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch energy::main message]} {
        puts stderr "energy_post: $message"
        exit 1
    }
}
