package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl predict_margin_post.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] predict-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set table [stim::leading_searches [stim::slice_table] 4]
set vdd 1.8

proc write_columns {path names times signals} {
    set channel [open $path w]
    puts $channel " [join $names { }]"
    foreach time $times {
        set row [format %.9e $time]
        foreach name [lrange $names 1 end] {
            append row "  " [format %.9e [pwl_value [dict get $signals $name] $time]]
        }
        puts $channel $row
    }
    close $channel
}

proc pwl_value {points time} {
    lassign $points t0 v0
    foreach {t1 v1} $points {
        if {$time <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# SYNTHETIC SEARCHES
# Edges at 40, 45, 50 and 55 ns. PREDICT crosses vdd/2 1.45 ns after each
# rising edge, where each real line holds the level given by search and row.
# The line is 0.2 V lower 0.45 ns earlier and 0.2 V higher 0.45 ns later, so
# a wrong edge gives a wrong level. MATCH switches 0.6 ns after CLK falls.
# TRIP is set high 0.2 ns after each edge and falls, in a search that its
# line matches, at the time given by row: there M is 0.2 V, W 0.1 V and F
# 0.05 V below its level at PREDICT. PREDICT is below 0.1 vdd at 0.17 ns,
# RST falls through vdd/2 at 0.35 ns, the replica's TRIP falls at 1.1 ns and
# SAE rises through vdd/2 at 2.65 ns, with VREF at 0.9 V.

set levels {
    {0 7} 0.30 {0 8} 1.00 {0 15} 0.10
    {1 7} 0.95 {1 8} 0.28 {1 15} 0.10
    {2 7} 0.32 {2 8} 1.05 {2 15} 0.10
    {3 7} 0.10 {3 8} 0.10 {3 15} 0.85
}

set trip_falls {7 1.0e-9 8 1.225e-9 15 1.3375e-9}

proc predict_data {directory args} {
    global vdd table levels trip_falls
    set options [dict merge [list levels $levels flip {} predict_edges {0 1 2 3} \
                                 trip_falls $trip_falls runt {} replica_trips {}] $args]
    set names {time v(clk) v(predict) v(sae) v(rst) v(trip_rep) v(vref) v(ml7) v(ml8) v(ml15)
        v(trip7) v(trip8) v(trip15)}
    for {set r 0} {$r < 16} {incr r} {
        lappend names v(match$r)
    }
    set signals [dict create]
    foreach name [lrange $names 1 end] {
        dict set signals $name {0 0}
    }
    dict set signals v(vref) [list 0 [expr {$vdd / 2}]]
    dict set signals v(predict) [list 0 $vdd 39.9e-9 $vdd]
    for {set k 0} {$k < 4} {incr k} {
        set edge [expr {40e-9 + $k * 5e-9}]
        set key [lindex [dict get $table keys] $k]
        dict lappend signals v(clk) [expr {$edge - 50e-12}] 0 [expr {$edge + 50e-12}] $vdd \
            [expr {$edge + 2.45e-9}] $vdd [expr {$edge + 2.55e-9}] 0
        if {$k in [dict get $options predict_edges]} {
            dict lappend signals v(predict) [expr {$edge + 0.2e-9}] 0
            if {[dict exists $options runt $k]} {
                lassign [dict get $options runt $k] time height
                dict lappend signals v(predict) [expr {$edge + $time - 50e-12}] 0 \
                    [expr {$edge + $time}] $height [expr {$edge + $time + 50e-12}] 0
            }
            dict lappend signals v(predict) [expr {$edge + 1.4e-9}] 0 \
                [expr {$edge + 1.5e-9}] $vdd [expr {$edge + 4.9e-9}] $vdd
        }
        dict lappend signals v(rst) [expr {$edge}] 0 [expr {$edge + 0.1e-9}] $vdd \
            [expr {$edge + 0.3e-9}] $vdd [expr {$edge + 0.4e-9}] 0
        set replica [expr {[dict exists $options replica_trips $k] ? [dict get $options replica_trips $k] : 1.1e-9}]
        dict lappend signals v(trip_rep) [expr {$edge}] [lindex [dict get $signals v(trip_rep)] end] \
            [expr {$edge + 0.1e-9}] $vdd
        if {$replica ne "never"} {
            dict lappend signals v(trip_rep) [expr {$edge + $replica - 0.05e-9}] $vdd \
                [expr {$edge + $replica + 0.05e-9}] 0
        }
        dict lappend signals v(sae) [expr {$edge + 2.6e-9}] 0 [expr {$edge + 2.7e-9}] $vdd \
            [expr {$edge + 4.8e-9}] $vdd [expr {$edge + 4.9e-9}] 0
        foreach r {7 8 15} {
            set last [lindex [dict get $signals v(trip$r)] end]
            dict lappend signals v(trip$r) [expr {$edge + 0.15e-9}] $last [expr {$edge + 0.25e-9}] $vdd
            set fall [dict get $options trip_falls $r]
            if {[tcam::matches [lindex [dict get $table entries] $r] $key] && $fall ne "never"} {
                dict lappend signals v(trip$r) [expr {$edge + $fall - 0.05e-9}] $vdd \
                    [expr {$edge + $fall + 0.05e-9}] 0
            }
            set level [dict get $options levels "$k $r"]
            dict lappend signals v(ml$r) [expr {$edge + 0.3e-9}] 0 \
                [expr {$edge + 1.0e-9}] [expr {$level - 0.2}] \
                [expr {$edge + 1.45e-9}] $level \
                [expr {$edge + 1.9e-9}] [expr {$level + 0.2}] \
                [expr {$edge + 4.5e-9}] [expr {$level + 0.2}]
        }
        for {set r 0} {$r < 16} {incr r} {
            set match [expr {$r in {7 8 15}
                             && [tcam::matches [lindex [dict get $table entries] $r] $key]}]
            if {"$k $r" in [dict get $options flip]} {
                set match [expr {!$match}]
            }
            set last [lindex [dict get $signals v(match$r)] end]
            dict lappend signals v(match$r) [expr {$edge + 3.05e-9}] $last \
                [expr {$edge + 3.15e-9}] [expr {$match * $vdd}]
        }
    }
    set times {}
    for {set i 0} {$i <= 540} {incr i} {
        lappend times [expr {35e-9 + $i * 0.05e-9}]
    }
    write_columns [file join $directory predict.dat] $names $times $signals
}

# Lines ramp from 0.25 V at 3 ns to 1.05 V at 38 ns. TRIP rises from 0 at
# the start, then falls steeply where its line passes the trip point.
set trips {7 0.55 8 0.60 15 0.65}

proc trip_data {directory args} {
    global vdd trips
    set options [dict merge [list trips $trips] $args]
    set names {time v(ml7) v(trip7) v(ml8) v(trip8) v(ml15) v(trip15)}
    set signals [dict create]
    set ramp {0 0.25 3e-9 0.25 38e-9 1.05}
    dict for {r trip} [dict get $options trips] {
        dict set signals v(ml$r) $ramp
        if {$trip eq "never"} {
            dict set signals v(trip$r) [list 0 0 1e-9 $vdd 38e-9 $vdd]
        } else {
            set time [expr {3e-9 + ($trip - 0.25) / 0.8 * 35e-9}]
            dict set signals v(trip$r) [list 0 0 1e-9 $vdd [expr {$time - 0.2e-9}] $vdd \
                                            [expr {$time + 0.2e-9}] 0 38e-9 0]
        }
    }
    set times {}
    for {set i 0} {$i <= 380} {incr i} {
        lappend times [expr {$i * 0.1e-9}]
    }
    write_columns [file join $directory trip.dat] $names $times $signals
}

proc run_case {name args} {
    global vdd
    set directory [makeDirectory $name]
    set predict_options {}
    set trip_options {}
    foreach {key value} $args {
        if {$key eq "trips"} {
            lappend trip_options $key $value
        } else {
            lappend predict_options $key $value
        }
    }
    predict_data $directory {*}$predict_options
    trip_data $directory {*}$trip_options
    predict_margin::figures $directory $vdd
}

# KNOWN ANSWERS

test predict-1 {own trip point of every line} -body {
    set figures [run_case known]
    list [dict get $figures trip_m_v] [dict get $figures trip_w_v] [dict get $figures trip_f_v]
} -result {0.5500 0.6000 0.6500}

test predict-2 {matched lines above their own trip point at PREDICT} -body {
    set figures [run_case known]
    list [dict get $figures match_margin_m_mv] [dict get $figures match_margin_w_mv] \
        [dict get $figures match_margin_f_mv] [dict get $figures match_margin_mv]
} -result {400.00 400.00 200.00 200.00}

test predict-3 {one-bit misses below their own trip point, W alone and all} -body {
    set figures [run_case known]
    list [dict get $figures miss_margin_w_mv] [dict get $figures miss_margin_mv]
} -result {320.00 230.00}

test predict-3a {matched lines above the level where their TRIP fell} -body {
    set figures [run_case known]
    list [dict get $figures dynamic_margin_m_mv] [dict get $figures dynamic_margin_w_mv] \
        [dict get $figures dynamic_margin_f_mv] [dict get $figures dynamic_margin_mv]
} -result {200.00 100.00 50.00 50.00}

test predict-3b {TRIP falling after PREDICT gives a negative dynamic margin} -body {
    dict get [run_case late trip_falls {7 1.0e-9 8 1.225e-9 15 1.675e-9}] dynamic_margin_f_mv
} -result -100.00

test predict-3c {a matched line whose TRIP never falls fails} -body {
    run_case stuck trip_falls {7 1.0e-9 8 never 15 1.3375e-9}
} -returnCodes error -match glob -result {trip inverter of line 8: *does not fall*}

test predict-4 {no wrong decision} -body {
    dict get [run_case known] wrong_decisions
} -result 0

test predict-5 {a flipped decision on a real line and on an idle one} -body {
    dict get [run_case flipped flip {{1 7} {2 3}}] wrong_decisions
} -result 2

test predict-6 {a matched line below its trip point gives a negative margin} -body {
    set low [dict replace $levels {3 15} 0.45]
    dict get [run_case below levels $low] match_margin_mv
} -result -200.00

test predict-6a {lines matched at SAE minus VREF, F lowest in search 3} -body {
    dict get [run_case known] match_minus_vref_mv
} -result 150.00

test predict-6b {lines matched at SAE minus VREF, M lowest in search 1} -body {
    dict get [run_case m_sae levels [dict replace $levels {1 7} 0.80]] match_minus_vref_mv
} -result 100.00

# PREDICT RUNT
# Runts are 0.1 ns triangles, 0.9 V being 50% of vdd

test predict-6c {no runt} -body {
    dict get [run_case known] predict_runt_pct
} -result 0.0

test predict-6d {a runt through vdd/2 before the replica trips counts, and is not the strobe} -body {
    set figures [run_case runt runt {2 {0.6e-9 0.9}}]
    list [dict get $figures predict_runt_pct] [dict get $figures match_margin_mv] \
        [dict get $figures miss_margin_mv]
} -result {50.0 200.00 230.00}

test predict-6e {runts in searches 0 and 3, larger in search 3} -body {
    dict get [run_case runts runt {0 {0.6e-9 0.36} 3 {0.7e-9 0.54}}] predict_runt_pct
} -result 30.0

test predict-6f {runts in searches 0 and 3, larger in search 0} -body {
    dict get [run_case runts_other runt {0 {0.7e-9 0.54} 3 {0.6e-9 0.36}}] predict_runt_pct
} -result 30.0

test predict-6g {a rise after the replica trips is not a runt} -body {
    dict get [run_case after_trip runt {1 {1.25e-9 0.9}}] predict_runt_pct
} -result 0.0

test predict-6h {the replica's TRIP never falls in search 1} -body {
    run_case no_replica replica_trips {1 never}
} -returnCodes error -match glob -result {search 1: *v(trip_rep) does not fall*}

# WORST IN BOTH ORDERS

test predict-7 {M lower than F, then F lower than M} -body {
    set m_low [dict replace $levels {1 7} 0.70]
    set f_low [dict replace $levels {3 15} 0.70]
    list [dict get [run_case m_low levels $m_low] match_margin_mv] \
        [dict get [run_case f_low levels $f_low] match_margin_mv]
} -result {150.00 50.00}

test predict-8 {worst of unequal margins in both orders} -body {
    set one {{m 0 match 0.3} {f 3 match 0.1} {w 1 miss 0.2}}
    list [predict_margin::worst $one match] [predict_margin::worst [lreverse $one] match] \
        [predict_margin::worst $one match m] [predict_margin::worst $one miss]
} -result {0.1 0.1 0.3 0.2}

test predict-9 {the trip points belong to their own lines} -body {
    set figures [run_case swapped trips {7 0.65 8 0.60 15 0.55}]
    list [dict get $figures match_margin_m_mv] [dict get $figures match_margin_f_mv] \
        [dict get $figures miss_margin_mv]
} -result {300.00 300.00 320.00}

# BROKEN INPUTS

test predict-10 {missing trip file} -body {
    set directory [makeDirectory missing]
    predict_data $directory
    predict_margin::figures $directory $vdd
} -returnCodes error -match glob -result {cannot read */trip.dat}

test predict-11 {garbled predict file} -body {
    set directory [makeDirectory garbled]
    trip_data $directory
    file copy -force [file join $root tests cases predict_garbled.dat] [file join $directory predict.dat]
    predict_margin::figures $directory $vdd
} -returnCodes error -match glob -result {*not a number*}

test predict-12 {PREDICT missing in one search} -body {
    run_case no_predict predict_edges {0 1 3}
} -returnCodes error -match glob -result {search 2: *v(predict) does not *}

test predict-13 {trip inverter that never falls} -body {
    run_case never trips {7 0.55 8 never 15 0.65}
} -returnCodes error -match glob -result {trip inverter of line 8: *does not fall*}

test predict-14 {no matched search for a line} -body {
    predict_margin::worst {{m 0 miss 0.3}} match m
} -returnCodes error -result {no match margin for line m}

# SAMPLE TABLE

source [file join $root tcl predict_margin_table.tcl]

proc sample_run {name corner values args} {
    set directory [makeDirectory $name]
    set n 1
    foreach value $values {
        set folder [file join $directory spec predict ${corner}_sample_$n]
        file mkdir $folder
        set channel [open [file join $folder post.log] w]
        foreach figure {trip_m_v trip_w_v trip_f_v} {
            puts $channel "$figure = 0.6"
        }
        foreach figure {match_margin_m_mv match_margin_w_mv match_margin_f_mv miss_margin_w_mv
            match_margin_mv miss_margin_mv dynamic_margin_mv dynamic_margin_m_mv
            dynamic_margin_w_mv dynamic_margin_f_mv match_minus_vref_mv} {
            puts $channel "$figure = $value"
        }
        puts $channel "predict_runt_pct = [expr {$n * 1.5}]"
        puts $channel "wrong_decisions = [expr {$n in $args ? 1 : 0}]"
        close $channel
        incr n
    }
    return $directory
}

test predict-table-1 {mean, sigma and worst of known samples} -body {
    set directory [sample_run known ss_cold {100 200 300 400}]
    set summary [margin_table::summary [margin_table::read_samples $directory ss_cold 4]]
    dict with summary match_margin_mv {}
    list $mean [format %.4f $sigma] $worst
} -result {250.0 129.0994 {100 1}}

test predict-table-2 {worst in both orders} -body {
    set up [margin_table::worst {300 100 200}]
    set down [margin_table::worst [lreverse {300 100 200}]]
    list $up $down
} -result {{100 2} {100 2}}

test predict-table-3 {wrong decisions: the highest count is the worst} -body {
    set directory [sample_run wrong sf_hot {100 200 300} 2 3]
    set wrong [dict get [margin_table::summary [margin_table::read_samples $directory sf_hot 3]] \
                   wrong_decisions]
    list [format %.4f [dict get $wrong mean]] [dict get $wrong worst] [dict get $wrong samples] \
        [margin_table::worst {0 2 1} highest] [margin_table::worst {1 2 0} highest]
} -result {0.6667 {1 2} 2 {2 2} {2 2}}

test predict-table-4 {table row with mean minus five sigma} -body {
    set directory [sample_run row ff_hot {90 100 110}]
    set text [margin_table::table [dict create ff_hot \
        [margin_table::summary [margin_table::read_samples $directory ff_hot 3]]]]
    lindex [split $text "\n"] 2
} -result {| ff_hot | match_margin_mv | 100.0 | 10.0 | 90.0 (1) | 50.0 |}

test predict-table-4a {the highest runt is the worst} -body {
    set directory [sample_run runt ss_hot {100 200 300}]
    set text [margin_table::table [dict create ss_hot \
        [margin_table::summary [margin_table::read_samples $directory ss_hot 3]]]]
    lsearch -inline [split $text "\n"] "*predict_runt_pct*"
} -result {| ss_hot | predict_runt_pct | 3.0 | 1.5 | 4.5 (3) |  |}

test predict-table-5 {a missing sample fails} -body {
    set directory [sample_run short ss_cold {100 200}]
    margin_table::read_samples $directory ss_cold 3
} -returnCodes error -match glob -result {cannot read */ss_cold_sample_3/post.log}

test predict-table-6 {an extra sample fails} -body {
    set directory [sample_run long ss_cold {100 200 300}]
    margin_table::read_samples $directory ss_cold 2
} -returnCodes error -result {ss_cold has more than 2 samples}

test predict-table-7 {a garbled post log fails} -body {
    margin_table::read_figures [file join $root tests cases predict_post_garbled.log]
} -returnCodes error -match glob -result {*line 2 is not a figure: match_margin_mv = nan}

test predict-table-8 {a sample without a figure fails} -body {
    margin_table::column {{a 1} {b 2}} a
} -returnCodes error -result {a sample has no a}

# STIMULUS

source [file join $root tcl predict_stim.tcl]

# Times in ns of the clock source's points at vdd, from a deck
proc clock_high {deck} {
    set joined [string map {"\n+" " "} $deck]
    regexp -line {^vclk clk_src 0 PWL\((.*)\)$} $joined -> body
    set times {}
    foreach {time level} [regexp -all -inline {\S+} $body] {
        if {$level eq "{vdd}"} {
            lappend times [string trimright $time n]
        }
    }
    return $times
}

# PREDICT BENCH STIMULUS

test predict-stim-1 {rows of lines M, W and F} -body {
    predict::rows $table
} -result {7 8 15}

test predict-stim-2 {word line selects of the three rows alone} -body {
    regexp -all -inline -line {^vwl_sel\d+} [predict::deck $table]
} -result {vwl_sel7 vwl_sel8 vwl_sel15}

test predict-stim-3 {clock and keys as in the slice bench} -body {
    set deck [predict::deck $table]
    set slice [stim::slice_deck $table]
    list [expr {[clock_high $deck] eq [clock_high $slice]}] \
        [regexp -all -line {^vkey\d+ } $deck] [regexp -all -line {^vwd[xy]\d+ } $deck]
} -result {1 16 32}

test predict-stim-4 {stored planes of line M, column 15 and column 0} -body {
    set ic [split [predict::ic $table] "\n"]
    list [llength $ic] [lsearch -inline $ic "*xrow7.xcell15.qx)*"] [lsearch -inline $ic "*xrow7.xcell0.qx)*"]
} -result [list 49 \
    {.ic v(xrow7.xcell15.qx)={vdd} v(xrow7.xcell15.qxb)=0 v(xrow7.xcell15.qy)=0 v(xrow7.xcell15.qyb)={vdd}} \
    {.ic v(xrow7.xcell0.qx)={vdd} v(xrow7.xcell0.qxb)=0 v(xrow7.xcell0.qy)=0 v(xrow7.xcell0.qyb)={vdd}}]

test predict-stim-5 {line W stores a 0 on column 15} -body {
    lsearch -inline [split [predict::ic $table] "\n"] "*xrow8.xcell15.qx)*"
} -result {.ic v(xrow8.xcell15.qx)=0 v(xrow8.xcell15.qxb)={vdd} v(xrow8.xcell15.qy)={vdd} v(xrow8.xcell15.qyb)=0}

# ENERGY

source [file join $root tcl energy_post.tcl]

set sources {vvdd vvddt vvdd_sl vvdd_bias vvdd_ctrl7 vvdd_ctrl8 vvdd_ctrl15 vvdd_sa7 vvdd_sa8 vvdd_sa15}

# SYNTHETIC SUPPLIES
# Edges at 40, 45, 50 and 55 ns. Source j (from 1, in the order above)
# delivers j * (k + 1) * 0.1 mA for 1 ns in search k, so it gives
# 0.18 * j * (k + 1) pJ there.

proc energy_data {directory args} {
    global vdd sources
    set options [dict merge {sign -1 drop {} clock_edges {0 1 2 3}} $args]
    set signals [dict create v(clk) {0 0} v(predict) {0 0}]
    set times {}
    for {set i 0} {$i <= 260} {incr i} {
        lappend times [expr {35e-9 + $i * 0.1e-9}]
    }
    set j 1
    foreach source $sources {
        set points {0 0}
        for {set k 0} {$k < 4} {incr k} {
            set start [expr {40e-9 + $k * 5e-9 + 1e-9}]
            set current [expr {[dict get $options sign] * $j * ($k + 1) * 1e-4}]
            lappend points $start 0 [expr {$start + 1e-12}] $current \
                [expr {$start + 1e-9}] $current [expr {$start + 1.001e-9}] 0
            lappend times $start [expr {$start + 1e-12}] [expr {$start + 1e-9}] \
                [expr {$start + 1.001e-9}]
        }
        dict set signals i($source) $points
        incr j
    }
    foreach k [dict get $options clock_edges] {
        set edge [expr {40e-9 + $k * 5e-9}]
        dict lappend signals v(clk) [expr {$edge - 50e-12}] 0 [expr {$edge + 50e-12}] $vdd \
            [expr {$edge + 2.45e-9}] $vdd [expr {$edge + 2.55e-9}] 0
        lappend times [expr {$edge - 50e-12}] [expr {$edge + 50e-12}]
    }
    set times [lsort -real -unique $times]

    set names [list time {*}[lmap name [dict keys $signals] {
        expr {$name in [dict get $options drop] ? [continue] : $name}}]]
    set channel [open [file join $directory energy.dat] w]
    puts $channel " [join $names { }]"
    foreach time $times {
        set row [format %.12e $time]
        foreach name [lrange $names 1 end] {
            append row "  " [format %.12e [pwl_value [dict get $signals $name] $time]]
        }
        puts $channel $row
    }
    close $channel
}

proc energy_case {name args} {
    global vdd table
    set directory [makeDirectory $name]
    energy_data $directory {*}$args
    energy::table [wave::read [file join $directory energy.dat]] $table $vdd
}

proc picojoules {values} {
    lmap value $values {format %.4f [expr {1e12 * $value}]}
}

# KNOWN ANSWERS

test energy-1 {search lines in each search} -body {
    picojoules [dict get [energy_case known] search_lines]
} -result {0.5400 1.0800 1.6200 2.1600}

test energy-2 {each part on its own source} -body {
    set energies [energy_case known]
    lmap part {rest timing search_lines bias ctrl_m ctrl_w ctrl_f sa_m sa_w sa_f} {
        picojoules [lindex [dict get $energies $part] 0]
    }
} -result {0.1800 0.3600 0.5400 0.7200 0.9000 1.0800 1.2600 1.4400 1.6200 1.8000}

test energy-3 {summary picks search 1 for M and W and search 2 for F} -body {
    set summary [energy::summary [energy_case known]]
    lmap name {matched_line_pj cut_line_pj full_miss_line_pj sense_match_pj sense_miss_pj
        search_lines_pj timing_pj bias_pj rest_pj cut_to_matched} {
        format %.4f [dict get $summary $name]
    }
} -result {1.8000 2.1600 3.7800 2.8800 3.2400 1.3500 0.9000 1.8000 0.4500 1.2000}

test energy-4 {a source that sinks current reads negative} -body {
    picojoules [dict get [energy_case sinking sign 1] ctrl_m]
} -result {-0.9000 -1.8000 -2.7000 -3.6000}

test energy-5 {a matched line that draws nothing is an error} -body {
    energy::summary [dict create ctrl_m {0.0 0.0 0.0 0.0} ctrl_w {1e-12 1e-12 1e-12 1e-12}]
} -returnCodes error -result {matched line draws no energy}

# BROKEN INPUTS

test energy-6 {missing supply current} -body {
    energy_case dropped drop i(vvdd_ctrl8)
} -returnCodes error -match glob -result {*missing vector i(vvdd_ctrl8)}

test energy-7 {missing clock edge} -body {
    energy_case no_edge clock_edges {0 1 3}
} -returnCodes error -match glob -result {search 2: *v(clk) does not rise*}

test energy-8 {missing file} -body {
    energy::table [wave::read [file join [makeDirectory empty] energy.dat]] $table $vdd
} -returnCodes error -match glob -result {cannot read *energy.dat}

test energy-9 {garbled file} -body {
    wave::read [file join $root tests cases predict_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
