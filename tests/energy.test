package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl energy_post.tcl]
source [file join $root tcl energy_compare.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] energy-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set table [stim::leading_searches [stim::slice_table] 4]
set vdd 1.8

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

# Samples every signal at each of its own breakpoints, so that the file is
# exact between them
proc write_signals {path signals {drop {}}} {
    set times {}
    dict for {name points} $signals {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    set names [list time {*}[lmap name [dict keys $signals] {
        expr {$name in $drop ? [continue] : $name}}]]
    set channel [open $path w]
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

proc clock_points {} {
    global vdd
    set points {35e-9 0}
    for {set k 0} {$k < 4} {incr k} {
        set edge [expr {40e-9 + $k * 5e-9}]
        lappend points [expr {$edge - 50e-12}] 0 [expr {$edge + 50e-12}] $vdd \
            [expr {$edge + 2.45e-9}] $vdd [expr {$edge + 2.55e-9}] 0
    }
    lappend points 59.95e-9 0 60.05e-9 $vdd 62e-9 $vdd
}

# SYNTHETIC SUPPLIES
# Edges at 40, 45, 50 and 55 ns, falling edges 2.5 ns later. Source j (from
# 1, in the order given) delivers j * (k + 1) * 0.1 mA for 1 ns from 1 ns
# after the rising edge of search k, and j * (k + 1) * 0.01 mA for 1 ns from
# 1 ns after its falling edge. A window from rising edge k gives
# 0.198 * j * (k + 1) pJ, and one from falling edge k gives
# 1.8 * j * (0.01 * (k + 1) + 0.1 * (k + 2)) pJ.

set conventional_sources {vvdd vvddt vvdd_sl vvdd_ctrl7 vvdd_ctrl8 vvdd_ctrl15 vvdd_sa7 vvdd_sa8 vvdd_sa15}

proc pulse {points start current} {
    lappend points [expr {$start - 0.5e-12}] 0 [expr {$start + 0.5e-12}] $current \
        [expr {$start + 1e-9 - 0.5e-12}] $current [expr {$start + 1e-9 + 0.5e-12}] 0
}

proc supply_data {path sources args} {
    set options [dict merge {sign -1 drop {}} $args]
    set signals [dict create v(clk) [clock_points]]
    set j 1
    foreach source $sources {
        set points {35e-9 0}
        for {set k 0} {$k < 4} {incr k} {
            set edge [expr {40e-9 + $k * 5e-9}]
            set high [expr {[dict get $options sign] * $j * ($k + 1) * 1e-4}]
            set points [pulse $points [expr {$edge + 1e-9}] $high]
            set points [pulse $points [expr {$edge + 3.5e-9}] [expr {$high / 10}]]
        }
        lappend points 62e-9 0
        dict set signals i($source) $points
        incr j
    }
    write_signals $path $signals [dict get $options drop]
}

proc conventional_energies {name args} {
    global vdd table conventional_sources
    set directory [makeDirectory $name]
    set path [file join $directory conventional.dat]
    supply_data $path $conventional_sources {*}$args
    energy::table [wave::read $path] $table $vdd [energy::bench conventional]
}

proc picojoules {values} {
    lmap value $values {format %.4f [expr {1e12 * $value}]}
}

# WINDOWS

test energy-conv-1 {a conventional search runs from its falling edge to the next} -body {
    picojoules [dict get [conventional_energies known] rest]
} -result {0.3780 0.5760 0.7740}

test energy-conv-2 {each conventional part on its own source} -body {
    set energies [conventional_energies known]
    list [lsort [dict keys $energies]] \
        [picojoules [dict get $energies ctrl_w]] [picojoules [dict get $energies sa_f]]
} -result {{ctrl_f ctrl_m ctrl_w rest sa_f sa_m sa_w search_lines timing} {1.8900 2.8800 3.8700} {3.4020 5.1840 6.9660}}

test energy-conv-3 {the macro's search still opens at the rising edge} -body {
    global vdd table
    set directory [makeDirectory rising]
    set path [file join $directory energy.dat]
    supply_data $path {vvdd vvddt vvdd_sl vvdd_bias vvdd_ctrl7 vvdd_ctrl8 vvdd_ctrl15 vvdd_sa7 vvdd_sa8 vvdd_sa15}
    picojoules [dict get [energy::table [wave::read $path] $table $vdd [energy::bench predict]] rest]
} -result {0.1980 0.3960 0.5940 0.7920}

test energy-conv-4 {a source that sinks current reads negative} -body {
    picojoules [dict get [conventional_energies sinking sign 1] rest]
} -result {-0.3780 -0.5760 -0.7740}

test energy-conv-5 {the conventional bench has no bias supply} -body {
    dict exists [energy::bench conventional] shared bias
} -result 0

test energy-conv-6 {missing controller current} -body {
    conventional_energies dropped drop i(vvdd_ctrl15)
} -returnCodes error -match glob -result {*missing vector i(vvdd_ctrl15)}

test energy-conv-7 {unknown bench} -body {
    energy::bench precharge
} -returnCodes error -result {unknown bench "precharge": need predict or conventional}

# SUMMARY
# Energies in pJ by search. Matched is M in search 1, cut is W in search 1
# and the 16-bit miss is F in search 2.

set energies [dict create \
    search_lines {2e-12 2e-12 2e-12} timing {1e-12 1e-12 1e-12} rest {3e-12 4e-12 5e-12} \
    ctrl_m {0.5e-12 0.4e-12 0.3e-12} ctrl_w {0.1e-12 0.2e-12 0.6e-12} ctrl_f {0.7e-12 0.8e-12 0.9e-12} \
    sa_m {0.05e-12 0.1e-12 0.15e-12} sa_w {0.3e-12 0.25e-12 0.2e-12} sa_f {0.01e-12 0.02e-12 0.03e-12}]

test energy-summary-1 {lines alone and with their sense amplifiers} -body {
    set summary [energy::summary $energies]
    lmap name {matched_line_pj cut_line_pj full_miss_line_pj matched_slice_pj cut_slice_pj
        full_miss_slice_pj} {format %.4f [dict get $summary $name]}
} -result {0.4000 0.2000 0.9000 0.5000 0.4500 0.9300}

test energy-summary-2 {cut over matched, both ways} -body {
    set summary [energy::summary $energies]
    list [format %.4f [dict get $summary cut_to_matched]] \
        [format %.4f [dict get $summary cut_to_matched_slice]]
} -result {0.5000 0.9000}

test energy-summary-3 {means of the parts and of the whole bench} -body {
    set summary [energy::summary $energies]
    lmap name {search_lines_pj timing_pj rest_pj controllers_pj sense_pj total_pj} {
        format %.4f [dict get $summary $name]
    }
} -result {2.0000 1.0000 4.0000 1.5000 0.3700 8.8700}

# CONVENTIONAL DECISIONS
# Every line is at 0 V at the start. A line that is low at a rising edge
# ramps to VDD in 1 ns, so it reaches 98% 0.98 ns after the edge. A line
# that misses falls from VDD 0.2 ns after the falling edge and reaches the
# level given for it at SAE (0.5 V unless named), so a one-bit miss is
# 400 mV below VREF (0.9 V). A matched line stays at VDD. SAE rises 1.0 ns
# after the falling edge and MATCH settles 1.3 ns after it.

proc decision_data {path args} {
    global vdd table
    set options [dict merge {ramps {} levels {} sae {} flip {} match_delay 1.3e-9} $args]
    set entries [dict get $table entries]
    set keys [dict get $table keys]
    set signals [dict create v(clk) [clock_points] v(vref) [list 35e-9 0.9 62e-9 0.9] \
                     v(sae) {35e-9 0}]
    foreach r {7 8 15} {
        dict set signals v(ml$r) {35e-9 0}
    }
    for {set r 0} {$r < 16} {incr r} {
        dict set signals v(match$r) {35e-9 0}
    }
    for {set k 0} {$k < 4} {incr k} {
        set rise [expr {40e-9 + $k * 5e-9}]
        set fall [expr {$rise + 2.5e-9}]
        set key [lindex $keys $k]
        set delay [expr {[dict exists $options sae $k] ? [dict get $options sae $k] : 1e-9}]
        set sae [expr {$fall + $delay}]
        dict lappend signals v(sae) [expr {$rise + 0.1e-9}] 0 [expr {$sae - 50e-12}] 0 \
            [expr {$sae + 50e-12}] $vdd [expr {$rise + 5e-9}] $vdd
        foreach role {m w f} {
            set r [dict get $table line_$role]
            set name v(ml$r)
            set last [lindex [dict get $signals $name] end]
            if {$last < $vdd} {
                set ramp [expr {[dict exists $options ramps "$k $role"] ? [dict get $options ramps "$k $role"] : 1e-9}]
                dict lappend signals $name $rise 0 [expr {$rise + $ramp}] $vdd
            }
            if {[tcam::matches [lindex $entries $r] $key]} {
                dict lappend signals $name [expr {$rise + 4.9e-9}] $vdd
            } else {
                set level [expr {[dict exists $options levels "$k $role"] ? [dict get $options levels "$k $role"] : 0.5}]
                set start [expr {$fall + 0.2e-9}]
                set end [expr {$start + ($sae - $start) * $vdd / ($vdd - $level)}]
                dict lappend signals $name $start $vdd $end 0 [expr {$rise + 4.9e-9}] 0
            }
        }
        for {set r 0} {$r < 16} {incr r} {
            set match [expr {$r in {7 8 15} && [tcam::matches [lindex $entries $r] $key]}]
            if {"$k $r" in [dict get $options flip]} {
                set match [expr {!$match}]
            }
            set settle [expr {$fall + [dict get $options match_delay]}]
            set last [lindex [dict get $signals v(match$r)] end]
            dict lappend signals v(match$r) [expr {$settle - 50e-12}] $last \
                [expr {$settle + 50e-12}] [expr {$match * $vdd}]
        }
    }
    dict for {name points} $signals {
        dict lappend signals $name 62e-9 [lindex $points end]
    }
    write_signals $path $signals
}

proc decisions {name args} {
    global vdd table
    set directory [makeDirectory $name]
    set path [file join $directory conventional.dat]
    decision_data $path {*}$args
    set figures [energy::decisions [wave::read $path] $table $vdd]
    dict map {figure value} $figures {format %.4g $value}
}

test energy-decide-1 {known answers} -body {
    set figures [decisions known]
    lmap name {wrong_decisions precharge_ns sae_delay_ns miss_delay_ns miss_below_vref_mv
        match_above_vref_mv} {dict get $figures $name}
} -result {0 0.98 1 1.3 400 900}

test energy-decide-2 {a flipped decision on a real line and on an idle one} -body {
    dict get [decisions flipped flip {{3 8} {2 3}}] wrong_decisions
} -result 2

test energy-decide-2a {a one-bit miss whose MATCH never falls fails} -body {
    decisions stuck flip {{1 8}}
} -returnCodes error -match glob -result {*v(match8) does not fall*}

test energy-decide-3 {slowest precharge, M first} -body {
    dict get [decisions slow_m ramps {{1 m} 1.5e-9 {3 f} 1.2e-9}] precharge_ns
} -result 1.47

test energy-decide-4 {slowest precharge, F first} -body {
    dict get [decisions slow_f ramps {{1 m} 1.2e-9 {3 f} 1.5e-9}] precharge_ns
} -result 1.47

test energy-decide-5 {a line still low at the falling edge fails} -body {
    decisions late ramps {{2 f} 2.6e-9}
} -returnCodes error -result {line F is not precharged by the falling edge of search 2}

test energy-decide-6 {closest one-bit miss, M in search 0 first} -body {
    dict get [decisions miss_m levels {{0 m} 0.65 {1 w} 0.6}] miss_below_vref_mv
} -result 250

test energy-decide-7 {closest one-bit miss, W in search 1 first} -body {
    dict get [decisions miss_w levels {{0 m} 0.6 {1 w} 0.65}] miss_below_vref_mv
} -result 250

test energy-decide-8 {a 16-bit miss near VREF is not a one-bit miss} -body {
    dict get [decisions full_miss levels {{0 f} 0.85}] miss_below_vref_mv
} -result 400

test energy-decide-9 {a one-bit miss above VREF reads negative} -body {
    dict get [decisions above levels {{2 m} 1.0}] miss_below_vref_mv
} -result -100

test energy-decide-10 {latest SAE in either order} -body {
    list [dict get [decisions sae_early sae {0 1.1e-9 2 1.2e-9}] sae_delay_ns] \
        [dict get [decisions sae_late sae {0 1.2e-9 2 1.1e-9}] sae_delay_ns]
} -result {1.2 1.2}

test energy-decide-11 {MATCH of the one-bit miss} -body {
    dict get [decisions slow_match match_delay 1.6e-9] miss_delay_ns
} -result 1.6

test energy-decide-12 {SAE missing} -body {
    global vdd table
    set path [file join [makeDirectory no_sae] conventional.dat]
    decision_data $path
    set text [read_text $path]
    set channel [open $path w]
    puts -nonewline $channel [string map {v(sae) v(saf)} $text]
    close $channel
    energy::decisions [wave::read $path] $table $vdd
} -returnCodes error -match glob -result {*missing vector v(sae)}

# COMPARISON

proc case {name} {
    global root
    file join $root tests cases energy_compare_$name.txt
}

test energy-compare-1 {parts side by side with their ratio} -body {
    lassign [energy_compare::report [case predict] [case conventional]] missed text
    lsearch -all -inline -regexp [split $text "\n"] {^\| (Search lines|ml_bias|Whole bench)}
} -result {{| Search lines, 16 drivers | 1.058 | 2.117 | 2.00 |} {| ml_bias | 0.858 | none | none |} {| Whole bench | 9.442 | 8.148 | 0.86 |}}

test energy-compare-2 {lines side by side} -body {
    lassign [energy_compare::report [case predict] [case conventional]] missed text
    lsearch -all -inline -glob [split $text "\n"] {| Cut or discharged*}
} -result {{| Cut or discharged line, controller | 0.330 | 0.221 | 0.67 |} {| Cut or discharged line, controller and sense amplifier | 0.360 | 0.449 | 1.25 |}}

test energy-compare-3 {controller alone misses, with its sense amplifier it meets} -body {
    lassign [energy_compare::report [case predict] [case conventional]] missed text
    list $missed [lrange [split $text "\n"] end-1 end]
} -result {1 {{Cut over matched, controller alone: 1.031, missed by 0.281 (at most 0.75)} {Cut over matched, controller and its sense amplifier: 0.720, met (at most 0.75)}}}

test energy-compare-4 {controller alone meets, with its sense amplifier it misses} -body {
    lassign [energy_compare::report [case predict_swapped] [case conventional]] missed text
    list $missed [lrange [split $text "\n"] end-1 end]
} -result {1 {{Cut over matched, controller alone: 0.740, met (at most 0.75)} {Cut over matched, controller and its sense amplifier: 0.910, missed by 0.160 (at most 0.75)}}}

test energy-compare-5 {both ways met} -body {
    lindex [energy_compare::report [case predict_met] [case conventional]] 0
} -result 0

test energy-compare-6 {the conventional run's own figures} -body {
    lassign [energy_compare::report [case predict] [case conventional]] missed text
    lsearch -inline -glob [split $text "\n"] {Conventional at tt*}
} -result {Conventional at tt: no wrong decision, lines M, W and F precharged 1.185 ns after CLK rises, SAE 1.072 ns after CLK falls, one-bit misses at least 427 mV below VREF and matched lines at least 907 mV above it at SAE, CLK falling to MATCH of the one-bit miss 1.548 ns.}

test energy-compare-7 {the script writes the table and fails on a miss} -body {
    global root
    set output [file join [makeDirectory script] energy_compare.txt]
    set status [catch {exec [info nameofexecutable] [file join $root tcl energy_compare.tcl] \
                           [case predict] [case conventional] $output} message]
    list $status [string match "*missed by 0.281*" [read_text $output]] \
        [string match "*more than 0.75 of a matched line*" $message]
} -result {1 1 1}

test energy-compare-8 {a unit after a number} -body {
    energy_compare::report [case predict] [case garbled]
} -returnCodes error -match glob -result {*line 5: not "name = number"}

test energy-compare-9 {a missing part} -body {
    energy_compare::report [case predict] [case no_controllers]
} -returnCodes error -match glob -result {*has no controllers_pj}

test energy-compare-10 {a figure given twice} -body {
    energy_compare::report [case predict] [case twice]
} -returnCodes error -match glob -result {*total_pj given twice}

test energy-compare-11 {wrong decisions void the comparison} -body {
    energy_compare::report [case predict] [case wrong]
} -returnCodes error -match glob -result {*made 2 wrong decisions}

test energy-compare-12 {the macro's log must have its bias} -body {
    energy_compare::report [case conventional] [case conventional]
} -returnCodes error -match glob -result {*has no bias_pj}

test energy-compare-13 {missing log} -body {
    energy_compare::report [case predict] [case absent]
} -returnCodes error -match glob -result {cannot read *energy_compare_absent.txt}

cleanupTests
