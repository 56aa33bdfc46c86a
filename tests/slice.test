package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl stim.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] slice-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set table [stim::slice_table]
set entries [dict get $table entries]
set keys [dict get $table keys]
set line_m [dict get $table line_m]
set line_w [dict get $table line_w]
set line_f [dict get $table line_f]

proc matches {r k} {
    global entries keys
    tcam::matches [lindex $entries $r] [lindex $keys $k]
}

# SLICE TABLE

test slice-table-1 {line roles} -body {
    list [lindex $entries $line_m] [lindex $entries $line_w] [lindex $entries $line_f]
} -result {1110100111000101 0110100111000101 1001011000111010}

test slice-table-2 {key 1 flips bit 15 of key 0, key 2 repeats it, key 3 is its complement} -body {
    lassign $keys k0 k1 k2 k3
    list [tcam::mismatches $k0 $k1] [tcam::bit $k0 15] [tcam::bit $k1 15] [expr {$k2 eq $k0}] \
        [tcam::mismatches $k0 $k3]
} -result {1 0 1 1 16}

test slice-table-3 {M matches key 1 with no wildcard and sits beside W} -body {
    list [lmap k {0 1 2 3} {matches $line_m $k}] [regexp -all {[xn]} [lindex $entries $line_m]] \
        [expr {abs($line_m - $line_w)}]
} -result {{0 1 0 0} 0 1}

test slice-table-4 {W misses key 1 on column 15 alone and matches keys 0 and 2} -body {
    set w [lindex $entries $line_w]
    list [lmap k {0 1 2 3} {matches $line_w $k}] [tcam::mismatches $w [lindex $keys 1]] \
        [tcam::mismatches $w [string replace [lindex $keys 1] 0 0 0]] [regexp -all {[xn]} $w]
} -result {{1 0 1 0} 1 0 0}

test slice-table-5 {F misses keys 0 and 2 on every bit and matches key 3 alone} -body {
    lmap key $keys {tcam::mismatches [lindex $entries $line_f] $key}
} -result {16 15 16 0 16 15 16 15}

test slice-table-6 {decisions of the whole table} -body {
    lmap k {0 1 2 3} {
        set hits {}
        for {set r 0} {$r < 16} {incr r} {
            if {[matches $r $k]} {
                lappend hits $r
            }
        }
        set hits
    }
} -result {{0 3 6 8 10 13 14} {0 5 7 10 13 14} {0 3 6 8 10 13 14} {2 5 11 14 15}}

test slice-table-7 {searches 4 to 7 repeat keys 0 and 1 at 45% and 55% duty} -body {
    lassign $keys k0 k1
    set duties [dict get $table duties]
    list [lmap k {4 5 6 7} {expr {[lindex $keys $k] eq $k0 ? 0 : [lindex $keys $k] eq $k1 ? 1 : "other"}}] \
        [lrange $duties 0 3] [lrange $duties 4 end] [dict get $table held_key]
} -result {{0 1 0 1} {0.5 0.5 0.5 0.5} {0.45 0.45 0.55 0.55} 3}

test slice-table-8 {W goes from a match to a miss in each timed search, once at each duty} -body {
    lmap k [dict get $table timed] {
        list [matches $line_w [expr {$k - 1}]] [matches $line_w $k] [matches $line_m $k] \
            [lindex [dict get $table duties] $k]
    }
} -result {{1 0 1 0.5} {1 0 1 0.45} {1 0 1 0.55}}

# SYNTHETIC RUN
# Searches start every 5 ns from 40 ns, and the clock rises once more after
# the last. Within a search, at offsets from its rising edge: PREDICT falls
# from the previous strobe at 0.2 ns (below 0.1 vdd at 0.24 ns), the replica
# line is empty at 0.2 ns (below 0.1 vdd at 0.18 ns), RST falls at 0.35 ns,
# reset ends at 0.4 ns, a miss line peaks at 0.8 ns and settles at 0.25 V,
# the replica line ramps from 0 at 0.4 ns to vdd at 2.4 ns (through the
# 0.55 V trip point at 1.011 ns), a matched line's TRIP falls at 1.2 ns
# (line at 0.64 V), PREDICT rises at 1.4 ns, CLK falls at the search's duty,
# SAE rises 0.1 ns later and MATCH switches 0.6 ns after CLK falls. Line W
# takes 0.8, 0.9 and 0.7 ns in searches 1, 5 and 7.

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

proc step {name time level} {
    upvar 1 signals signals
    set last [lindex [dict get $signals $name] end]
    dict lappend signals $name [expr {$time - 50e-12}] $last [expr {$time + 50e-12}] $level
}

proc option {options name k r default} {
    if {[dict exists $options $name "$k $r"]} {
        return [dict get $options $name "$k $r"]
    }
    return $default
}

proc slice_data {directory args} {
    global vdd line_w table
    set base [dict get $table first_edge]
    set options [dict merge {peak {} predict {} sense {} flip {} no_reset {} drop {} no_sae -1
        delay 0.8e-9 delays {5 0.9e-9 7 0.7e-9} vbp {-30e-3 20e-3} duty {} capture 1
        predict_fall {} predict_dip {} predict_stuck -1 rst_fall {} predict_runt {} rep_high {}
        rep_low {} trip_fall {}} $args]
    set names {v(clk) v(xmacro.rst) v(xmacro.sae) v(xmacro.predict)}
    for {set r 0} {$r < 16} {incr r} {
        lappend names v(xmacro.ml$r)
    }
    lappend names v(xmacro.ml_rep)
    for {set r 0} {$r < 16} {incr r} {
        lappend names v(match$r)
    }
    lappend names v(vref) v(xmacro.vbp) v(vdd)
    for {set r 0} {$r < 16} {incr r} {
        lappend names v(xmacro.trip$r)
    }

    set signals [dict create]
    foreach name $names {
        dict set signals $name {0 0}
    }
    dict set signals v(vref) [list 0 [expr {$vdd / 2}]]
    dict set signals v(vdd) [list 0 $vdd]
    dict set signals v(xmacro.predict) [list 0 $vdd]
    dict set signals v(xmacro.ml_rep) [list 0 $vdd]

    # Bias kicks: one before edge 0 that the measurement must skip, then one
    # in search 1 and one in search 2
    dict set signals v(xmacro.vbp) {0 0.7 0.4e-9 0.7 0.5e-9 0.8 0.6e-9 0.7}
    lassign [dict get $options vbp] first second
    foreach time [list [expr {$base + 5.5e-9}] [expr {$base + 10.5e-9}]] kick [list $first $second] {
        dict lappend signals v(xmacro.vbp) [expr {$time - 0.1e-9}] 0.7 $time [expr {0.7 + $kick}] \
            [expr {$time + 0.1e-9}] 0.7
    }

    set count [llength [dict get $table keys]]
    set duties [dict get $table duties]
    if {[dict get $options duty] ne ""} {
        set duties [lrepeat $count [dict get $options duty]]
    }
    for {set k 0} {$k < $count} {incr k} {
        set edge [expr {$base + $k * 5e-9}]
        set fall [expr {5e-9 * [lindex $duties $k]}]
        set sae [expr {$fall + 0.1e-9}]
        step v(clk) $edge $vdd
        step v(clk) [expr {$edge + $fall}] 0
        step v(xmacro.rst) [expr {$edge + 0.05e-9}] $vdd
        set rst_fall [expr {[dict exists $options rst_fall $k] ? [dict get $options rst_fall $k] : 0.35e-9}]
        step v(xmacro.rst) [expr {$edge + $rst_fall}] 0
        if {$k > 0} {
            step v(xmacro.sae) [expr {$edge + 0.1e-9}] 0
        }
        if {$k != [dict get $options predict_stuck]} {
            set low [expr {[dict exists $options predict_dip $k] ? [dict get $options predict_dip $k] : 0}]
            set predict_fall [expr {[dict exists $options predict_fall $k] ? [dict get $options predict_fall $k] : 0.2e-9}]
            step v(xmacro.predict) [expr {$edge + $predict_fall}] $low
            if {[dict exists $options predict_runt $k]} {
                lassign [dict get $options predict_runt $k] time height
                dict lappend signals v(xmacro.predict) [expr {$edge + $time - 50e-12}] $low \
                    [expr {$edge + $time}] $height [expr {$edge + $time + 50e-12}] $low
            }
            step v(xmacro.predict) [expr {$edge + 1.4e-9}] $vdd
        }
        if {$k != [dict get $options no_sae]} {
            step v(xmacro.sae) [expr {$edge + $sae}] $vdd
        }
        set start [lindex [dict get $signals v(xmacro.ml_rep)] end]
        set empty [expr {[dict exists $options rep_low $k] ? [dict get $options rep_low $k] : 0.2e-9}]
        set top [expr {[dict exists $options rep_high $k] ? [dict get $options rep_high $k] : $vdd}]
        dict lappend signals v(xmacro.ml_rep) $edge $start [expr {$edge + $empty}] 0 \
            [expr {$edge + 0.4e-9}] 0 [expr {$edge + 2.4e-9}] $top

        for {set r 0} {$r < 16} {incr r} {
            set name v(xmacro.ml$r)
            set start [lindex [dict get $signals $name] end]
            if {"$k $r" in [dict get $options no_reset]} {
                set reset $start
            } else {
                set reset 0
            }
            if {[matches $r $k]} {
                set shape [list 1.4e-9 [option $options predict $k $r 0.8] \
                               $sae [option $options sense $k $r 1.7]]
            } else {
                set shape [list 0.8e-9 [option $options peak $k $r 0.4] 1.2e-9 0.25 \
                               1.4e-9 [option $options predict $k $r 0.25] $sae 0.1]
            }
            dict lappend signals $name $edge $start [expr {$edge + 0.4e-9}] $reset
            foreach {offset level} $shape {
                dict lappend signals $name [expr {$edge + $offset}] [expr {max($level, $reset)}]
            }

            step v(xmacro.trip$r) [expr {$edge + 0.3e-9}] $vdd
            if {[matches $r $k]} {
                step v(xmacro.trip$r) [expr {$edge + [option $options trip_fall $k $r 1.2e-9]}] 0
            }

            set decision [expr {[matches $r $k] != ("$k $r" in [dict get $options flip])}]
            set delay 0.6e-9
            if {$r == $line_w && $k == 1} {
                set delay [dict get $options delay]
            } elseif {$r == $line_w && [dict exists $options delays $k]} {
                set delay [dict get $options delays $k]
            }
            step v(match$r) [expr {$edge + $fall + $delay}] [expr {$decision * $vdd}]
        }
    }
    if {[dict get $options capture]} {
        step v(clk) [expr {$base + $count * 5e-9}] $vdd
    }

    set stop [expr {$base + $count * 5e-9 + 2e-9}]
    set times {}
    for {set i 0} {$i * 0.25e-9 <= $stop} {incr i} {
        lappend times [expr {$i * 0.25e-9}]
    }
    dict for {name points} $signals {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set times [lsort -real -unique [lmap time $times {expr {$time <= $stop ? $time : [continue]}}]]

    set kept [lmap name $names {expr {$name in [dict get $options drop] ? [continue] : $name}}]
    set channel [open [file join $directory slice.dat] w]
    puts $channel " time [join $kept { }]"
    foreach time $times {
        set row [format %.9e $time]
        foreach name $kept {
            append row "  " [format %.9e [pwl_value [dict get $signals $name] $time]]
        }
        puts $channel $row
    }
    close $channel
}

# Trip inverter output falling from vdd at 0.45 V to 0 at 0.65 V, so it
# crosses vdd/2 at 0.55 V
proc trip_data {directory {points {0 1.8 0.45 1.8 0.65 0 1.8 0}}} {
    set channel [open [file join $directory trip_dc.dat] w]
    puts $channel " v(v-sweep)      v(trip_dc)"
    for {set i 0} {$i <= 36} {incr i} {
        set x [expr {$i * 0.05}]
        puts $channel [format " %.9e  %.9e" $x [pwl_value $points $x]]
    }
    close $channel
}

proc run_post {script directory {vdd 1.8}} {
    global root
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    if {$directory ne ""} {
        set ::env(SIGNOFF_DIR) $directory
    }
    if {$vdd ne ""} {
        set ::env(SIGNOFF_VDD) $vdd
    }
    set errors [file join [temporaryDirectory] post_stderr.txt]
    set status [catch {exec [info nameofexecutable] [file join $root tcl $script] 2> $errors} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set channel [open $errors]
    set message [lindex [split [read $channel] "\n"] 0]
    close $channel
    file delete $errors
    if {$status} {
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $status $output $message
}

proc figure {result name} {
    lassign $result status output message
    if {$status || ![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $result
    }
    return $value
}

proc fresh {} {
    removeDirectory run
    makeDirectory run
}

# The run's CPU time file, 130 s of user and system time
proc cpu_data {directory} {
    file copy -force [file join $::root tests cases cpu_known.txt] [file join $directory cpu.txt]
}

proc slice_run {args} {
    set directory [fresh]
    slice_data $directory {*}$args
    trip_data $directory
    cpu_data $directory
    run_post slice_post.tcl $directory
}

# SLICE POST

test slice-post-1 {known answers} -body {
    slice_run
} -result {0 {eval_delay_ns = 0.8000
eval_delay_45_ns = 0.9000
eval_delay_55_ns = 0.7000
margin_mv = 1600.00
miss_peak_v = 0.4000
trip_v = 0.5500
predict_miss_margin_mv = 300.00
predict_match_margin_mv = 250.00
dynamic_margin_mv = 160.00
match_minus_vref_mv = 800.00
vbp_excursion_mv = 30.00
decisions_correct = 128
predict_clear_ps = 110.0
predict_runt_pct = 0.0
replica_reset_ps = 170.0
cpu_s = 130.00} {}}

test slice-post-2 {delay runs from the falling clock edge} -body {
    figure [slice_run delay 1.7e-9] eval_delay_ns
} -result 1.7000

test slice-post-2a {a slow decision inside the next cycle is still measured} -body {
    figure [slice_run delay 3.2e-9] eval_delay_ns
} -result 3.2000

test slice-post-3 {margin is M minus W at SAE of search 1} -body {
    figure [slice_run sense [list "1 $line_m" 0.95] peak [list "1 $line_w" 0.5]] margin_mv
} -result 850.00

test slice-post-4 {margin keeps its sign} -body {
    figure [slice_run sense [list "1 $line_m" 0.05]] margin_mv
} -result -50.00

test slice-post-5 {miss peak, larger in search 3} -body {
    figure [slice_run peak {{0 1} 0.55 {3 9} 0.62}] miss_peak_v
} -result 0.6200

test slice-post-6 {miss peak, larger in search 0} -body {
    figure [slice_run peak {{0 1} 0.62 {3 9} 0.55}] miss_peak_v
} -result 0.6200

test slice-post-7 {a line that never resets is judged from the clock edge} -body {
    figure [slice_run no_reset [list "1 $line_w"]] miss_peak_v
} -result 1.7000

test slice-post-8 {peaks of matching lines do not count} -body {
    figure [slice_run sense {{2 14} 1.95}] miss_peak_v
} -result 0.4000

test slice-post-9 {predict miss margin is trip minus W at PREDICT} -body {
    figure [slice_run predict [list "1 $line_w" 0.6]] predict_miss_margin_mv
} -result -50.00

test slice-post-10 {predict match margin, smaller in search 3} -body {
    figure [slice_run predict [list "3 $line_f" 0.62 {0 14} 0.66]] predict_match_margin_mv
} -result 70.00

test slice-post-11 {predict match margin, smaller in search 0} -body {
    figure [slice_run predict [list "3 $line_f" 0.66 {0 14} 0.62]] predict_match_margin_mv
} -result 70.00

test slice-post-12 {match minus vref, smaller in search 2} -body {
    figure [slice_run sense {{2 13} 1.3 {1 0} 1.5}] match_minus_vref_mv
} -result 400.00

test slice-post-13 {match minus vref, smaller in search 1} -body {
    figure [slice_run sense {{2 13} 1.5 {1 0} 1.3}] match_minus_vref_mv
} -result 400.00

test slice-post-14 {bias excursion, larger rise second} -body {
    figure [slice_run vbp {-20e-3 45e-3}] vbp_excursion_mv
} -result 45.00

test slice-post-15 {bias excursion, larger drop first} -body {
    figure [slice_run vbp {-45e-3 20e-3}] vbp_excursion_mv
} -result 45.00

test slice-post-16 {one wrong decision} -body {
    figure [slice_run flip {{3 4}}] decisions_correct
} -result 127

test slice-post-17 {decisions are read after the falling edge of their own search} -body {
    figure [slice_run flip {{0 0} {0 1} {2 7}}] decisions_correct
} -result 125

# With the setup time s, W's MATCH switching at 2.5 ns - 1.5 s after CLK falls
# is in time and at 2.5 ns - 0.75 s is late. Judging at the falling edge, the
# next falling edge, a fixed time after CLK falls or with s doubled or halved
# gets one of these wrong.
set setup [dict get $table capture_setup]

test slice-post-17a {W in time for the capture edge} -body {
    figure [slice_run delay [expr {2.5e-9 - 1.5 * $setup}]] decisions_correct
} -result 128

test slice-post-17b {W too late for the capture edge} -body {
    figure [slice_run delay [expr {2.5e-9 - 0.75 * $setup}]] decisions_correct
} -result 127

test slice-post-17c {at 45% duty the capture edge is 2.75 ns after CLK falls} -body {
    figure [slice_run duty 0.45 delay [expr {2.75e-9 - 1.5 * $setup}]] decisions_correct
} -result 128

test slice-post-17d {at 45% duty W too late for the capture edge} -body {
    figure [slice_run duty 0.45 delay [expr {2.75e-9 - 0.75 * $setup}]] decisions_correct
} -result 127

test slice-post-17e {no capture edge after search 7} -body {
    slice_run capture 0
} -match glob -result {1 {} {slice_post: search 7: *v(clk) does not rise*}}

# DUTY SEARCHES

test slice-post-2b {delay at 45% runs from its own falling edge} -body {
    set result [slice_run delays {5 1.3e-9 7 0.7e-9}]
    list [figure $result eval_delay_45_ns] [figure $result eval_delay_55_ns] [figure $result eval_delay_ns]
} -result {1.3000 0.7000 0.8000}

test slice-post-2c {delay at 55% runs from its own falling edge} -body {
    set result [slice_run delays {5 0.7e-9 7 1.3e-9}]
    list [figure $result eval_delay_45_ns] [figure $result eval_delay_55_ns]
} -result {0.7000 1.3000}

test slice-post-2d {a slow decision in the last search is measured up to a period} -body {
    figure [slice_run delays {5 0.9e-9 7 3.2e-9} capture 1] eval_delay_55_ns
} -result 3.2000

test slice-post-2e {W never falls in search 5} -body {
    slice_run flip [list "5 $line_w"]
} -match glob -result {1 {} {slice_post: search 5: *v(match8) does not fall*}}

test slice-post-3a {margin smaller in search 5 than in 1 and 7} -body {
    figure [slice_run sense [list "5 $line_m" 0.95 "7 $line_m" 1.2]] margin_mv
} -result 850.00

test slice-post-3b {margin smaller in search 7 than in 1 and 5} -body {
    figure [slice_run sense [list "5 $line_m" 1.2 "7 $line_m" 0.95]] margin_mv
} -result 850.00

test slice-post-9a {predict miss margin, W highest in search 7} -body {
    figure [slice_run predict [list "5 $line_w" 0.5 "7 $line_w" 0.6]] predict_miss_margin_mv
} -result -50.00

test slice-post-9b {predict miss margin, W highest in search 5} -body {
    figure [slice_run predict [list "5 $line_w" 0.6 "7 $line_w" 0.5]] predict_miss_margin_mv
} -result -50.00

# DYNAMIC MARGIN
# A matched line is at 0.8 V at 1.4 ns, on a ramp from 0 V at 0.4 ns, so its
# TRIP falling at 1.3 and 1.35 ns leaves 80 and 40 mV. After PREDICT the line
# rises 0.75 V/ns at 50% duty, so TRIP at 1.5 ns is 75 mV late.

test slice-post-10a {dynamic margin, smaller in search 0} -body {
    figure [slice_run trip_fall [list "3 $line_f" 1.3e-9 {0 14} 1.35e-9]] dynamic_margin_mv
} -result 40.00

test slice-post-10b {dynamic margin, smaller in search 3} -body {
    figure [slice_run trip_fall [list "3 $line_f" 1.35e-9 {0 14} 1.3e-9]] dynamic_margin_mv
} -result 40.00

test slice-post-10c {TRIP falling after PREDICT gives a negative margin} -body {
    figure [slice_run trip_fall {{2 0} 1.5e-9}] dynamic_margin_mv
} -result -75.00

# Line M is at 0.8 V at PREDICT and 1.7 V from SAE until the next reset
test slice-post-10d {TRIP of a matched line never falls: the line's highest level stands in} -body {
    figure [slice_run trip_fall [list "1 $line_m" 20e-9]] dynamic_margin_mv
} -result -900.00

test slice-post-10e {TRIP not saved} -body {
    slice_run drop v(xmacro.trip14)
} -match glob -result {1 {} {slice_post: search 0, line 14: *missing vector v(xmacro.trip14)}}

# REPLICA RESET
# The replica line is empty at 0.2 ns and below 0.1 vdd at 0.9 of that time,
# so 0.25 and 0.3 ns leave 125 and 80 ps before RST falls at 0.35 ns.

test slice-post-17v {replica reset, later in search 6} -body {
    figure [slice_run rep_low {2 0.25e-9 6 0.3e-9}] replica_reset_ps
} -result 80.0

test slice-post-17w {replica reset, later in search 2} -body {
    figure [slice_run rep_low {2 0.3e-9 6 0.25e-9}] replica_reset_ps
} -result 80.0

test slice-post-17x {replica empty only after RST falls} -body {
    figure [slice_run rep_low {3 0.5e-9}] replica_reset_ps
} -result -100.0

test slice-post-17y {RST falling later leaves more time} -body {
    figure [slice_run rst_fall {0 0.45e-9 1 0.45e-9 2 0.45e-9 3 0.45e-9 4 0.45e-9 5 0.45e-9 6 0.45e-9 7 0.45e-9}] replica_reset_ps
} -result 270.0

# SETUP FROM THE KIT'S LIBERTY

# Setup tables of sky130_fd_sc_hd__dfxtp_1, each {clk_transitions d_transitions rows}
proc setup_tables {corner} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
                  sky130_fd_sc_hd__$corner.lib]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first {cell ("sky130_fd_sc_hd__dfxtp_1")} $text]
    if {$start < 0} {
        return -code error "$path has no sky130_fd_sc_hd__dfxtp_1"
    }
    set cell [string range $text $start [string first {cell (} $text [expr {$start + 10}]]]
    set tables {}
    foreach timing [regexp -all -inline {timing \(\) \{.*?timing_type : "[a-z_]+"} $cell] {
        if {![string match {*"setup_rising"} $timing]} {
            continue
        }
        foreach {-> clks ds values} [regexp -all -inline \
                {_constraint \("[^"]*"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);\s*values\(([^;]*)\);} \
                $timing] {
            set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {
                split [string trim $row {"}] ,
            }]
            lappend tables [list [split $clks ,] [split $ds ,] $rows]
        }
    }
    return $tables
}

# On the first row (the fastest CLK edge), linear in the D transition up to the second column
proc setup_at {setup d} {
    lassign $setup clks ds rows
    lassign $ds d0 d1
    lassign [lindex $rows 0] v0 v1
    expr {$v0 + ($v1 - $v0) * ($d - $d0) / ($d1 - $d0)}
}

test slice-setup-1 {capture setup is the largest dfxtp_1 setup_rising up to a 0.25 ns D edge} -body {
    set values {}
    foreach corner {ss_100C_1v60 tt_025C_1v80} {
        foreach setup [setup_tables $corner] {
            lappend values [setup_at $setup 0.01] [setup_at $setup 0.25]
        }
    }
    set largest [tcl::mathfunc::max {*}$values]
    list [llength $values] [format %.4f $largest] \
        [expr {abs($largest * 1e-9 - [dict get $table capture_setup]) < 0.5e-12}]
} -result {8 0.3600 1}

# RST AGAINST PREDICT

test slice-post-17f {RST latest after PREDICT in search 1} -body {
    figure [slice_run rst_fall {1 0.30e-9 3 0.32e-9}] predict_clear_ps
} -result 60.0

test slice-post-17g {RST latest after PREDICT in search 3} -body {
    figure [slice_run rst_fall {1 0.32e-9 3 0.30e-9}] predict_clear_ps
} -result 60.0

test slice-post-17h {RST falls before PREDICT is low} -body {
    figure [slice_run predict_fall {2 0.4e-9}] predict_clear_ps
} -result -90.0

test slice-post-17i {PREDICT dips to 0.5 V only in search 2} -body {
    slice_run predict_dip {2 0.5}
} -match glob -result {1 {} {slice_post: search 2: *v(xmacro.predict) does not fall through 0.18*}}

test slice-post-17j {PREDICT stays high through search 2} -body {
    slice_run predict_stuck 2
} -match glob -result {1 {} {slice_post: search 2: *v(xmacro.predict)*}}

test slice-post-17k {RST not saved} -body {
    slice_run drop v(xmacro.rst)
} -match glob -result {1 {} {slice_post: search 0: *missing vector v(xmacro.rst)}}

# PREDICT RUNT
# Runts are 0.1 ns triangles. Those of 0.3, 0.45 and 0.5 V are 16.7, 25.0
# and 27.8% of vdd.

test slice-post-17l {PREDICT stays at 0 from its clear to the replica crossing} -body {
    figure [slice_run] predict_runt_pct
} -result 0.0

test slice-post-17m {runt of 0.5 V at 0.6 ns in search 2} -body {
    figure [slice_run predict_runt {2 {0.6e-9 0.5}}] predict_runt_pct
} -result 27.8

test slice-post-17n {runts in searches 0 and 3, larger in search 3} -body {
    figure [slice_run predict_runt {0 {0.6e-9 0.3} 3 {0.7e-9 0.45}}] predict_runt_pct
} -result 25.0

test slice-post-17o {runts in searches 0 and 3, larger in search 0} -body {
    figure [slice_run predict_runt {0 {0.7e-9 0.45} 3 {0.6e-9 0.3}}] predict_runt_pct
} -result 25.0

test slice-post-17p {runt ending just before the replica crossing} -body {
    figure [slice_run predict_runt {1 {0.95e-9 0.5}}] predict_runt_pct
} -result 27.8

test slice-post-17q {runt after the replica crossing and before the strobe} -body {
    figure [slice_run predict_runt {1 {1.2e-9 0.5}}] predict_runt_pct
} -result 0.0

# The window opens at PREDICT's low point before RST falls, not at RST
test slice-post-17r {runt starting after the clear and before RST falls} -body {
    figure [slice_run predict_runt {1 {0.32e-9 0.45}}] predict_runt_pct
} -result 25.0

test slice-post-17s {RST falls before PREDICT is low} -body {
    figure [slice_run predict_fall {2 0.4e-9} predict_runt {2 {0.6e-9 0.5}}] predict_runt_pct
} -result 27.8

test slice-post-17t {replica line not saved} -body {
    slice_run drop v(xmacro.ml_rep)
} -match glob -result {1 {} {slice_post: search 0: *missing vector v(xmacro.ml_rep)}}

test slice-post-17u {replica line stays below the trip point in search 1} -body {
    slice_run rep_high {1 0.5}
} -match glob -result {1 {} {slice_post: search 1: *v(xmacro.ml_rep) does not rise through 0.55*}}

test slice-post-18 {trip point of a steeper inverter} -setup {
    set directory [fresh]
    slice_data $directory
    trip_data $directory {0 1.8 0.4 1.8 0.5 0 1.8 0}
    cpu_data $directory
} -body {
    figure [run_post slice_post.tcl $directory] trip_v
} -result 0.4500

# BROKEN INPUTS

test slice-post-19 {missing slice.dat} -setup {
    set directory [fresh]
    trip_data $directory
} -body {
    run_post slice_post.tcl $directory
} -match glob -result {1 {} {slice_post: cannot read */slice.dat}}

test slice-post-20 {missing trip_dc.dat} -setup {
    set directory [fresh]
    slice_data $directory
} -body {
    run_post slice_post.tcl $directory
} -match glob -result {1 {} {slice_post: cannot read */trip_dc.dat}}

test slice-post-21 {missing SAE vector} -body {
    slice_run drop v(xmacro.sae)
} -match glob -result {1 {} {slice_post: search 0: *missing vector v(xmacro.sae)}}

test slice-post-22 {SAE never fires in search 2} -body {
    slice_run no_sae 2
} -match glob -result {1 {} {slice_post: search 2: *v(xmacro.sae) does not rise*}}

test slice-post-23 {W never falls} -body {
    slice_run flip [list "1 $line_w"]
} -match glob -result {1 {} {slice_post: search 1: *v(match8) does not fall*}}

test slice-post-24 {trip inverter output rising instead of falling} -setup {
    set directory [fresh]
    slice_data $directory
    trip_data $directory {0 0 0.45 0 0.65 1.8 1.8 1.8}
} -body {
    run_post slice_post.tcl $directory
} -match glob -result {1 {} {slice_post: trip inverter: *does not fall*}}

test slice-post-25 {garbled slice.dat} -setup {
    set directory [fresh]
    slice_data $directory
    trip_data $directory
    set channel [open [file join $directory slice.dat] a]
    puts $channel " 2.400000000e-08  1.8"
    close $channel
} -body {
    run_post slice_post.tcl $directory
} -match glob -result {1 {} {slice_post: *2 values, expected 57}}

test slice-post-25a {missing cpu.txt} -setup {
    set directory [fresh]
    slice_data $directory
    trip_data $directory
} -body {
    run_post slice_post.tcl $directory
} -match glob -result {1 {} {slice_post: cannot read */cpu.txt}}

test slice-post-26 {supply not set} -setup {
    set directory [fresh]
} -body {
    run_post slice_post.tcl $directory ""
} -result {1 {} {slice_post: SIGNOFF_VDD is not set}}

cleanupTests
file delete -force $scratch
