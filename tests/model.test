package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_blocks.tcl]
source [file join $root tcl model_compare.tcl]
source [file join $root tcl model_random.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc case {name} {
    file join $::root tests cases $name
}

proc close_enough {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-6 * max(1e-12, abs($e))} {
            return 0
        }
    }
    return 1
}
customMatch approx close_enough

# LINE RUN

test model-dc-1 {trip point, stack current and source current} -body {
    set dc [model_blocks::line_dc [case model_line_dc.dat] 1.8]
    list [dict get $dc trip_v] [lindex [dict get $dc i_stack] 3] [dict get $dc vbp] \
        [lindex [dict get $dc i_on] 0]
} -match approx -result {0.75 1.5e-4 0.63 8e-5}

test model-dc-2 {trip inverter that never falls} -body {
    model_blocks::line_dc [case model_line_dc_notrip.dat] 1.8
} -returnCodes error -match glob -result {*trip inverter never falls*}

test model-dc-3 {sweep that stops short of vdd} -body {
    model_blocks::line_dc [case model_line_dc_short.dat] 1.8
} -returnCodes error -match glob -result {*sweep must run from 0 to 1.8 V}

test model-dc-4 {rows swapped, so the stack current is negative} -body {
    model_blocks::line_dc [case model_line_dc_swapped.dat] 1.8
} -returnCodes error -match glob -result {*stack current -0.00015 A against*}

test model-dc-5 {garbled number} -body {
    model_blocks::line_dc [case model_line_dc_garbled.dat] 1.8
} -returnCodes error -match glob -result {*line 4: not a number*}

test model-dc-6 {missing file} -body {
    model_blocks::line_dc [case model_line_dc_absent.dat] 1.8
} -returnCodes error -match glob -result {cannot read *}

test model-ac-1 {capacitances against bias} -body {
    set ac [model_blocks::line_ac [case model_line_ac.txt]]
    list {*}[dict get $ac v] [lindex [dict get $ac c_match] 1] [lindex [dict get $ac c_rep] 2]
} -match approx -result {0 0.9 1.8 6e-14 3.5e-14}

test model-ac-2 {short row} -body {
    model_blocks::line_ac [case model_line_ac_short_row.txt]
} -returnCodes error -match glob -result {*line 2: 5 values, expected 6}

test model-ac-3 {bias out of order} -body {
    model_blocks::line_ac [case model_line_ac_order.txt]
} -returnCodes error -match glob -result {*line 3: bias does not increase}

test model-ac-4 {negative capacitance} -body {
    model_blocks::line_ac [case model_line_ac_negative.txt]
} -returnCodes error -match glob -result {*line 2: c_on is not positive}

test model-ac-5 {missing file} -body {
    model_blocks::line_ac [case model_line_ac_absent.txt]
} -returnCodes error -match glob -result {cannot read *}

test model-tables-1 {grid of the model, line and replica add the slice} -body {
    set dc [model_blocks::line_dc [case model_line_dc.dat] 1.8]
    set ac [model_blocks::line_ac [case model_line_ac.txt]]
    set tables [model_blocks::tables $dc $ac 1.8 5]
    list {*}[dict get $tables i_source] [lindex [dict get $tables i_stack] 2] \
        [lindex [dict get $tables c_line] 1] [lindex [dict get $tables c_replica] 4]
} -match approx -result {7.99999e-5 7.84999e-5 7.59999e-5 5.99999e-5 9.9999e-6 1.5e-4 8.6e-14 5.9e-14}

# DELAY FIT

test model-fit-1 {known intercept and slope} -body {
    set pairs {}
    foreach dv {0.005 -0.02 0.1 -0.7} {
        lappend pairs [list $dv [expr {0.4e-9 + 0.02e-9 * log(1.0 / abs($dv))}]]
    }
    model_blocks::fit_log $pairs
} -match approx -result {0.4e-9 0.02e-9}

test model-fit-2 {a delay that falls with a smaller input keeps its sign} -body {
    set pairs {}
    foreach dv {0.7 0.01 0.1} {
        lappend pairs [list $dv [expr {0.5e-9 - 0.01e-9 * log(1.0 / $dv)}]]
    }
    model_blocks::fit_log $pairs
} -match approx -result {0.5e-9 -0.01e-9}

test model-fit-3 {one input difference only} -body {
    model_blocks::fit_log {{0.1 4e-10} {-0.1 4.1e-10}}
} -returnCodes error -match glob -result {*two distinct input differences*}

test model-fit-4 {zero input difference} -body {
    model_blocks::fit_log {{0 4e-10} {0.1 4.1e-10}}
} -returnCodes error -match glob -result {*zero input difference}

# TIMING RUN
# A synthetic timing.dat on a 5 ps grid. In each search, from its rising edge:
# RST rises at 0.28 ns, the replica line falls linearly from 1.8 V to 0 over
# 0.3 to 0.5 ns, its source switch turns on at 0.74 ns, the line then rises at
# 1 V/ns through the trip point (0.75 V) at 1.49 ns, PREDICT rises at 2.0 ns,
# slice 7 is cut at 2.2 ns and SAE rises 0.3 ns after CLK falls, or 0.1 ns
# after PREDICT in search 2, where CLK falls at 1.0 ns. CLK falls at 4.0 ns in
# search 3 and at 2.5 ns otherwise. The matched row rises like the replica and
# its TRIP falls as it passes 0.95 V. Held lines 700 and 400 mV below VREF are
# cut: their TRIP is high, and MATCH falls at the later of 0.25 ns after SAE
# and 0.17 ns after the cut (PREDICT plus 0.2 ns).

proc ramp {points t} {
    lassign $points t0 v0
    foreach {t1 v1} $points {
        if {$t <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

proc edge {time from to} {
    list [expr {$time - 50e-12}] $from [expr {$time + 50e-12}] $to
}

set sense_magnitudes {0.005 0.01 0.02 0.05 0.1 0.2 0.4 0.7}
set sense_law {rise {3.4e-10 3.0e-11} fall {4.3e-10 1.2e-11}}
set miss_law {sae 0.25e-9 cut 0.17e-9}

# Options: cut, the magnitudes (by index) whose lines below VREF are cut;
# middle, those whose TRIP sits at vdd/2; stuck, a line whose MATCH holds from
# search 2 on; norise, a rising line whose TRIP never falls; drop, a vector
# left out
proc synthetic_timing {path {options {}}} {
    global sense_magnitudes sense_law miss_law
    set cut_indices [expr {[dict exists $options cut] ? [dict get $options cut] : {6 7}}]
    set middle_indices [expr {[dict exists $options middle] ? [dict get $options middle] : {}}]
    set stuck [expr {[dict exists $options stuck] ? [dict get $options stuck] : -1}]
    set drop [expr {[dict exists $options drop] ? [dict get $options drop] : {}}]
    set norise [dict exists $options norise]
    set vdd 1.8
    set edges {5e-9 10e-9 15e-9 20e-9}
    foreach name {clk rst predict sae swb swb7 rep rise triprise} {
        set $name {0 0}
    }
    set rep {0 1.8}
    set rise {0 1.8}
    set triprise {0 0}
    for {set r 0} {$r < 16} {incr r} {
        set level($r) [list 0 [expr {0.9 + ($r < 8 ? 1 : -1) * [lindex $sense_magnitudes [expr {$r % 8}]]}]]
        set out($r) [list 0 [expr {$r < 8 ? 1.8 : 0}]]
        set trip($r) {0 0}
    }
    set k 0
    foreach e $edges {
        set high [expr {$k == 2 ? 1.0e-9 : ($k == 3 ? 4.0e-9 : 2.5e-9)}]
        set predict_at [expr {$e + 2.0e-9}]
        set sae_at [expr {$k == 2 ? $predict_at + 0.1e-9 : $e + $high + 0.3e-9}]
        lappend clk {*}[edge $e 0 $vdd] {*}[edge [expr {$e + $high}] $vdd 0]
        lappend rst {*}[edge [expr {$e + 0.28e-9}] 0 $vdd] {*}[edge [expr {$e + 0.64e-9}] $vdd 0]
        lappend predict {*}[edge [expr {$e + 0.2e-9}] $vdd 0] {*}[edge $predict_at 0 $vdd]
        lappend sae {*}[edge [expr {$e + 0.1e-9}] $vdd 0] {*}[edge $sae_at 0 $vdd]
        lappend swb {*}[edge [expr {$e + 0.35e-9}] 0 $vdd] {*}[edge [expr {$e + 0.74e-9}] $vdd 0]
        lappend swb7 {*}[edge [expr {$e + 0.35e-9}] $vdd 0] {*}[edge [expr {$e + 0.74e-9}] 0 0]
        if {$k != 2} {
            lappend swb7 {*}[edge [expr {$predict_at + 0.2e-9}] 0 $vdd]
        }
        lappend rep [expr {$e + 0.3e-9}] 1.8 [expr {$e + 0.5e-9}] 0 [expr {$e + 0.74e-9}] 0 \
            [expr {$e + 2.54e-9}] 1.8
        lappend rise [expr {$e + 0.3e-9}] 1.8 [expr {$e + 0.5e-9}] 0 [expr {$e + 0.74e-9}] 0 \
            [expr {$e + 2.54e-9}] 1.8
        lappend triprise {*}[edge [expr {$e + 0.3e-9}] [lindex $triprise end] $vdd]
        if {!$norise} {
            lappend triprise {*}[edge [expr {$e + 1.69e-9}] $vdd 0]
        }
        set forced [expr {max($sae_at + [dict get $miss_law sae],
                              $predict_at + 0.2e-9 + [dict get $miss_law cut])}]
        for {set r 0} {$r < 16} {incr r} {
            set index [expr {$r % 8}]
            set magnitude [lindex $sense_magnitudes $index]
            set sign [expr {(($r < 8) == ($k % 2 == 0)) ? 1 : -1}]
            set state kept
            if {$sign < 0 && $index in $cut_indices} {
                set state cut
            } elseif {$sign < 0 && $index in $middle_indices} {
                set state middle
            }
            lappend level($r) {*}[edge [expr {$e + 0.2e-9}] [lindex $level($r) end] \
                                      [expr {0.9 + $sign * $magnitude}]]
            set trip_level [dict get {kept 0 cut 1.8 middle 0.9} $state]
            lappend trip($r) {*}[edge [expr {$e + 0.2e-9}] [lindex $trip($r) end] $trip_level]
            if {$k == 0} {
                set done [expr {$sae_at + 0.4e-9}]
            } elseif {$state ne "kept"} {
                set done $forced
            } else {
                set direction [expr {$sign > 0 ? "rise" : "fall"}]
                lassign [dict get $sense_law $direction] a b
                set done [expr {$sae_at + $a + $b * log(1.0 / $magnitude)}]
            }
            if {$r == $stuck && $k >= 2} {
                continue
            }
            lappend out($r) {*}[edge $done [lindex $out($r) end] [expr {$sign > 0 ? $vdd : 0}]]
        }
        incr k
    }

    set columns [list time {} v(clk) clk v(rst) rst v(pre) {} v(predict) predict v(sae) sae \
                     v(ml_rep) rep v(trip_rep) {} v(vref) {} v(xslicerep.x1.swb) swb \
                     v(xslice7.x1.swb) swb7 v(ml_rise) rise v(trip_rise) triprise]
    for {set r 0} {$r < 16} {incr r} {
        lappend columns v(ml$r) [list level $r] v(match$r) [list out $r] v(trip$r) [list trip $r]
    }
    set names {}
    foreach {name source} $columns {
        if {$name ne $drop} {
            lappend names $name
        }
    }
    set lines [list [join $names " "]]
    for {set i 1} {$i <= 5400} {incr i} {
        set t [expr {$i * 5e-12}]
        set row {}
        foreach {name source} $columns {
            if {$name eq $drop} {
                continue
            }
            switch -- [llength $source] {
                0 {
                    if {$name eq "time"} {
                        lappend row $t
                    } elseif {$name eq "v(vref)"} {
                        lappend row 0.9
                    } else {
                        lappend row 0
                    }
                }
                1 {
                    lappend row [ramp [set $source] $t]
                }
                2 {
                    lassign $source array r
                    lappend row [ramp [set ${array}($r)] $t]
                }
            }
        }
        lappend lines [join $row " "]
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

set synthetic [file join $scratch timing.dat]
synthetic_timing $synthetic

test model-timing-1 {strobe and reset delays} -body {
    set timing [model_blocks::timing $synthetic 1.8 0.75]
    lmap name {t_reset_rise t_source_on d_predict d_cut d_sae_clock d_sae_predict reset_tau} {
        dict get $timing $name
    }
} -match approx -result [list 0.28e-9 0.74e-9 0.51e-9 0.2e-9 0.3e-9 0.1e-9 [expr {0.16e-9 / log(9.0)}]]

test model-timing-2 {sense delay law in both directions, from the lines that are not cut} -body {
    set timing [model_blocks::timing $synthetic 1.8 0.75]
    lmap name {sense_rise_a sense_rise_b sense_fall_a sense_fall_b sense_rise_points sense_fall_points} {
        dict get $timing $name
    }
} -match approx -result {3.4e-10 3.0e-11 4.3e-10 1.2e-11 24 18}

test model-timing-3 {a higher trip point moves the replica crossing later} -body {
    set timing [model_blocks::timing $synthetic 1.8 0.95]
    dict get $timing d_predict
} -match approx -result 0.31e-9

test model-timing-4 {missing file} -body {
    model_blocks::timing [file join $scratch absent.dat] 1.8 0.75
} -returnCodes error -match glob -result {cannot read *}

test model-timing-5 {forced miss after SAE and after the cut} -body {
    set timing [model_blocks::timing $synthetic 1.8 0.75]
    lmap name {d_miss_sae d_miss_cut miss_points undecided_lines} {dict get $timing $name}
} -match approx -result {0.25e-9 0.17e-9 4 0}

test model-timing-6 {level at which the rising line's TRIP falls} -body {
    set timing [model_blocks::timing $synthetic 1.8 0.75]
    dict get $timing trip_fall_v
} -match approx -result 0.95

# The line 200 mV below VREF is cut as well, read from its TRIP alone
set synthetic_wide [file join $scratch timing_wide.dat]
synthetic_timing $synthetic_wide {cut {5 6 7}}

test model-timing-7 {a further cut line leaves the sense law and joins the forced miss} -body {
    set timing [model_blocks::timing $synthetic_wide 1.8 0.75]
    lmap name {sense_fall_a sense_fall_b sense_fall_points d_miss_sae d_miss_cut miss_points} {
        dict get $timing $name
    }
} -match approx -result {4.3e-10 1.2e-11 15 0.25e-9 0.17e-9 6}

test model-timing-8 {a line whose TRIP sits at vdd/2 is left out and counted} -body {
    set path [file join $scratch timing_middle.dat]
    synthetic_timing $path {middle 5}
    set timing [model_blocks::timing $path 1.8 0.75]
    lmap name {sense_fall_a sense_fall_b sense_fall_points miss_points undecided_lines} {
        dict get $timing $name
    }
} -match approx -result {4.3e-10 1.2e-11 15 4 3}

test model-timing-9 {slice 7 not cut} -body {
    set path [file join $scratch timing_uncut.dat]
    synthetic_timing $path {cut 6}
    model_blocks::timing $path 1.8 0.75
} -returnCodes error -match glob -result {search 1: slice 7 is not cut}

test model-timing-10 {a cut line whose MATCH never falls} -body {
    set path [file join $scratch timing_stuck.dat]
    synthetic_timing $path {stuck 14}
    model_blocks::timing $path 1.8 0.75
} -returnCodes error -match glob -result {search 2 MATCH of cut line 14: *}

test model-timing-11 {TRIP of the held lines missing} -body {
    set path [file join $scratch timing_notrip.dat]
    synthetic_timing $path {drop v(trip3)}
    model_blocks::timing $path 1.8 0.75
} -returnCodes error -match glob -result {*missing vector v(trip3)}

test model-timing-12 {rising line whose TRIP never falls} -body {
    set path [file join $scratch timing_norise.dat]
    synthetic_timing $path {norise 1}
    model_blocks::timing $path 1.8 0.75
} -returnCodes error -match glob -result {search 1 TRIP of the rising line: *}

test model-timing-13 {rising line missing} -body {
    set path [file join $scratch timing_noline.dat]
    synthetic_timing $path {drop v(ml_rise)}
    model_blocks::timing $path 1.8 0.75
} -returnCodes error -match glob -result {*missing vector v(ml_rise)}

# PARAMETER FILE

test model-params-1 {plain exponents, tables by index} -body {
    set path [file join $scratch params.txt]
    model_blocks::write_params $path {vdd 1.8 d_cut 2e-10} {i_stack {1e-4 2e-4}}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -result "vdd = 1.800000000e+00\nd_cut = 2.000000000e-10\ni_stack.0 = 1.000000000e-04\ni_stack.1 = 2.000000000e-04\n"

test model-params-2 {a value that is not a number} -body {
    model_blocks::write_params [file join $scratch params.txt] {d_cut 100p} {}
} -returnCodes error -match glob -result {parameter d_cut is not a number*}

# MODEL
# The RC case has a source of 90 uA at 0 V falling linearly to 0 at 1.8 V into
# 150 fF, so an empty line follows 1.8 (1 - exp(-t / 3 ns)) from the source
# turn-on at 0.5 ns. The replica is the same line, so PREDICT comes 3 ln 2 ns
# plus 0.2 ns after the turn-on and SAE 0.1 ns after PREDICT.

set compiled [file join $scratch tcam_model.vvp]
set built [expr {![catch {exec iverilog -g2012 -Wall -o $compiled \
                            [file join $root model tcam_model.sv] \
                            [file join $root model tcam_model_run.sv] \
                            [file join $root rtl tcam_prienc.sv] 2>@1} message]}]
if {!$built} {
    puts "iverilog: $message"
}

proc run_model {params args} {
    global compiled scratch
    set out [file join $scratch given.txt]
    file delete -force $out
    set status [catch {exec vvp -n $compiled +params=[case $params] +mode=given \
                           +table=[case model_table.txt] +out=$out {*}$args 2>@1} output]
    list $status $output $out
}

test model-sv-1 {model compiles} -body {
    set built
} -result 1

test model-sv-2 {line trajectory against the closed form} -body {
    set trace [file join $scratch trace.txt]
    lassign [run_model model_params_rc.txt +trace=$trace +trace_line=0 +trace_search=0] status
    set channel [open $trace r]
    set samples [dict create]
    foreach line [split [string trim [read $channel]] "\n"] {
        dict set samples [format %.3f [expr {[lindex $line 0] * 1e9}]] [lindex $line 1]
    }
    close $channel

    # The line starts from what the reset left of the previous search
    set end [expr {1.8 * (1 - exp(-4.5 / 3.0))}]
    set start [expr {$end * exp(-0.2 / 0.05)}]
    set result [list $status]
    foreach time {1.000 1.500 2.500 3.000} {
        lappend result [expr {abs([dict get $samples $time]
                                  - (1.8 - (1.8 - $start) * exp(-($time - 0.5) / 3.0))) < 1e-5}]
    }
    set result
} -result {0 1 1 1 1}

test model-sv-3 {searches and the one-bit fall} -body {
    lassign [run_model model_params_rc.txt] status output out
    set model [model_compare::read_model $out 3]
    list $status [dict get $model keys] [dict get $model falls]
} -match glob -result [list 0 {0 {1 0} 1 {1 0} 2 {1 0}} {{2 1} 6.2944*e-10}]

# Line 1 misses search 2 and is cut. SAE comes 0.1 ns after PREDICT and the
# cut 0.1 ns after it, so MATCH falls 0.25 ns after SAE, unless the path from
# the cut (0.15 ns, or 0.35 ns in the late file) ends later.
test model-sv-4 {cut line falls a fixed time after SAE} -body {
    lassign [run_model model_params_rc.txt] status output out
    set model [model_compare::read_model $out 3]
    dict get $model falls {2 1}
} -match approx -result [expr {0.5e-9 + 3e-9 * log(2.0) + 0.2e-9 + 0.1e-9 + 0.25e-9 - 2.5e-9}]

test model-sv-4b {cut line falls a fixed time after its cut when that is later} -body {
    lassign [run_model model_params_rc_late_cut.txt] status output out
    set model [model_compare::read_model $out 3]
    dict get $model falls {2 1}
} -match approx -result [expr {0.5e-9 + 3e-9 * log(2.0) + 0.2e-9 + 0.1e-9 + 0.35e-9 - 2.5e-9}]

# The matched lines are at 0.958 V at PREDICT, between the static trip point
# (0.9 V) and the level of the cut test, 0.93 V or 1.0 V
test model-sv-4c {the cut test uses the level at which TRIP falls} -body {
    lassign [run_model model_params_rc_high_trip.txt] status output out
    set model [model_compare::read_model $out 3]
    lmap k {0 1 2} {lindex [dict get $model keys $k] 0}
} -result {0 0 0}

test model-sv-4d {a missing forced-miss delay} -body {
    lassign [run_model model_params_no_miss.txt] status output
    list $status [string match {*scalar parameter 17 of 19 is missing*} $output]
} -result {1 1}

test model-sv-5 {SPICE suffix in the parameter file} -body {
    lassign [run_model model_params_suffix.txt] status output
    list $status [string match {*cannot read "d_cut = 100p*} $output]
} -result {1 1}

test model-sv-6 {missing table point} -body {
    lassign [run_model model_params_missing.txt] status output
    list $status [string match {*point 1 of table 5 is missing*} $output]
} -result {1 1}

test model-sv-7 {line without an equals sign} -body {
    lassign [run_model model_params_garbled.txt] status output
    list $status [string match {*cannot read "trip_v 0.9*} $output]
} -result {1 1}

test model-sv-8 {missing parameter file} -body {
    lassign [run_model model_params_absent.txt] status output
    list $status [string match {*cannot read*} $output]
} -result {1 1}

# COMPARISON

test model-compare-1 {one-bit falls of the search table} -body {
    model_compare::one_bit_falls [stim::search_table]
} -result {{1 15} {2 0} {2 14} {3 15} {4 14} {5 15} {6 14} {7 15} {8 14} {9 15} {10 14} {11 15} {12 14} {13 15} {14 7} {14 14} {15 15}}

test model-compare-2 {model output} -body {
    set model [model_compare::read_model [case model_given.txt]]
    list [dict get $model keys 3] [dict get $model falls {2 0}]
} -result {{1 9} 7.288297e-10}

test model-compare-3 {garbled model output} -body {
    model_compare::read_model [case model_given_garbled.txt]
} -returnCodes error -match glob -result {*line 6: bad search line}

test model-compare-4 {model output without its last key} -body {
    model_compare::read_model [case model_given_short.txt]
} -returnCodes error -match glob -result {*no result for key 15}

test model-compare-5 {a wrong address and a wrong hit flag are both counted} -body {
    set model [model_compare::read_model [case model_given.txt]]
    set transistor {}
    for {set k 0} {$k < 16} {incr k} {
        lappend transistor [dict get $model keys $k]
    }
    set right [model_compare::addresses_identical $transistor $model]
    lset transistor 3 {1 8}
    lset transistor 15 {1 0}
    list $right [model_compare::addresses_identical $transistor $model]
} -result {16 14}

test model-compare-6 {misses agree whatever the address bits} -body {
    set model [dict create keys [dict create 0 {0 5}] falls {}]
    model_compare::addresses_identical {{0 0}} $model
} -result 1

test model-compare-7 {worst delay taken in either order} -body {
    set model [dict create keys {} falls [dict create {1 15} 0.70e-9 {2 0} 0.80e-9]]
    set first [model_compare::delay_error {{1 15 0.75e-9} {2 0 1.0e-9}} $model]
    set second [model_compare::delay_error {{2 0 1.0e-9} {1 15 0.75e-9}} $model]
    concat $first $second
} -match approx -result {1.0e-9 0.8e-9 20 0 1.0e-9 0.8e-9 20 0}

test model-compare-8 {a slow model counts as an error too} -body {
    set model [dict create keys {} falls [dict create {1 15} 1.25e-9]]
    lindex [model_compare::delay_error {{1 15 1.0e-9}} $model] 2
} -match approx -result 25

test model-compare-9 {a fall that the model does not make} -body {
    set model [dict create keys {} falls [dict create {1 15} 0.7e-9]]
    lrange [model_compare::delay_error {{1 15 0.75e-9} {2 0 1.0e-9}} $model] 2 3
} -result {100.0 1}

test model-compare-10 {a fall that the transistors do not make} -body {
    set model [dict create keys {} falls [dict create {1 15} 0.7e-9 {2 0} 0.8e-9]]
    lrange [model_compare::delay_error {{1 15 0.75e-9} {2 0 {}}} $model] 2 3
} -result {100.0 1}

test model-compare-11 {no fall at all} -body {
    model_compare::delay_error {} [dict create keys {} falls {}]
} -returnCodes error -result {no one-bit fall to compare}

# RANDOM-RUN COUNTS

test model-counts-1 {counts of a random run} -body {
    set counts [model_random::read_counts [case model_counts.txt]]
    lmap name {searches missed_hits false_hits missed_lines} {dict get $counts $name}
} -result {1000 3 0 4}

test model-counts-2 {a count that is not an integer} -body {
    model_random::read_counts [case model_counts_garbled.txt]
} -returnCodes error -match glob -result {*line 4: bad line "false_hits 0.5"}

test model-counts-3 {a count that is missing} -body {
    model_random::read_counts [case model_counts_short.txt]
} -returnCodes error -match glob -result {*: no false_hits}

test model-counts-4 {missing file} -body {
    model_random::read_counts [case model_counts_absent.txt]
} -returnCodes error -match glob -result {cannot read *}

# RANDOM RUN
# On the RC case a matched line is near 0.98 V at SAE, so an offset mean of
# +0.1 V reads every hit as a miss and none when it is zero. Trip and source
# mismatch are off, so only the offset acts.

proc random_counts {mean sigma} {
    global compiled scratch
    set model_random::sigma_trip 0.0
    set model_random::sigma_source 0.0
    set counts [model_random::run $compiled [case model_params_rc.txt] \
                    [file join $scratch random.txt] [file join $scratch random.log] 200 1 $mean $sigma]
    lmap name {hits missed_hits false_hits} {dict get $counts $name}
}

test model-random-1 {no offset, no wrong answer} -body {
    lassign [random_counts 0.0 0.0] hits missed false
    list [expr {$hits > 50}] $missed $false
} -result {1 0 0}

test model-random-2 {an offset mean above the matched lines misses every hit} -body {
    lassign [random_counts 0.1 0.0] hits missed false
    list [expr {$hits > 50}] [expr {$missed == $hits}] $false
} -result {1 1 0}

test model-random-3 {a negative offset mean keeps every hit, so the sign holds} -body {
    lassign [random_counts -0.1 0.0] hits missed false
    list [expr {$hits > 50}] $missed $false
} -result {1 0 0}

test model-random-4 {offset mean given in millivolts} -body {
    random_counts 9.71 0.00565
} -returnCodes error -match glob -result {offset mean 9.71 V or sigma 0.00565 V out of range*}

test model-random-5 {offset mean with a unit suffix} -body {
    random_counts 9.71m 0.00565
} -returnCodes error -match glob -result {offset mean and sigma must be numbers*}

# STIMULUS

test model-stim-1 {16 searches and the capture edge, 5 ns apart from 40 ns} -body {
    set edges [model_stim::edges]
    list [llength $edges] [lindex $edges 0] [lindex $edges end] [model_stim::stop]
} -match approx -result {17 40e-9 120e-9 123.5e-9}

test model-stim-2 {deck and preset table} -body {
    set table [stim::search_table]
    set deck [model_stim::deck $table]
    set ic [model_stim::ic $table]
    list [regexp -all {\.ic } $ic] [regexp -all -line {^vkey\d+ } $deck] \
        [regexp -line {^\.tran 100p 123\.5n uic$} $deck]
} -result {256 16 1}

test model-stim-3 {wrong number of keys} -body {
    model_stim::deck [dict create keys {0000000000000000}]
} -returnCodes error -result {need 16 keys, got 1}

foreach path [glob -nocomplain -directory $scratch *] {
    file delete -force $path
}
cleanupTests
file delete -force $scratch
