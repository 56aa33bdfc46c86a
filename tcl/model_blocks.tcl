namespace eval model_blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Rising edges of benches/model_timing.sp and the end of its run. Search 0
    # only clears the latches. Search 2 is high for 1 ns, so that SAE waits for
    # PREDICT, and search 3 is high for 4 ns, so that SAE follows CLK.
    variable timing_edges {5e-9 10e-9 15e-9 20e-9}
    variable timing_stop 27e-9
    variable clock_period 5e-9
    variable early_search 2
    variable clock_search 3

    # A held line whose TRIP sits between these shares of vdd at PREDICT may
    # or may not have set its predict latch, so it is left out of every fit
    variable trip_low 0.2
    variable trip_high 0.8

    # The source switch's gate inside a slice, which an extracted slice names
    # x1_swb instead of x1.swb
    variable switch_node x1.swb
}
source [file join $model_blocks::root tcl wave.tcl]
source [file join $model_blocks::root tcl run_env.tcl]

# LINE RUN

# Currents into the line against line voltage, from line_dc.dat. The stack
# current is the pull-down of the one conducting stack of the miss row, so it
# is positive. The trip point is where the slice's TRIP falls through vdd/2.
proc model_blocks::line_dc {path vdd} {
    set wave [wave::read $path]
    set volts [wave::scale $wave]
    if {abs([lindex $volts 0]) > 1e-6 || abs([lindex $volts end] - $vdd) > 1e-3 * $vdd} {
        return -code error "$path: sweep must run from 0 to $vdd V"
    }
    set curves [dict create v $volts]
    foreach name {i_on i_off i_match i_miss i_rep} {
        dict set curves $name [wave::column $wave $name]
    }
    set stack {}
    foreach match [dict get $curves i_match] miss [dict get $curves i_miss] {
        lappend stack [expr {$match - $miss}]
    }
    dict set curves i_stack $stack

    if {[catch {wave::cross $wave v(trip_on) [expr {$vdd / 2}] fall 0} trip]} {
        return -code error "$path: trip inverter never falls: $trip"
    }
    dict set curves trip_v $trip
    dict set curves vbp [lindex [wave::column $wave v(vbp)] 0]

    # The source must charge an empty line, and a conducting stack must
    # overcome it well above the trip point
    set source0 [expr {[lindex [dict get $curves i_on] 0] - [lindex [dict get $curves i_off] 0]}]
    if {$source0 <= 0} {
        return -code error "$path: the source gives no current into an empty line"
    }
    set middle [Interpolate $volts $stack [expr {$vdd / 2}]]
    set leak [Interpolate $volts [dict get $curves i_match] [expr {$vdd / 2}]]
    if {$middle <= 0 || abs($leak) > 0.1 * $middle} {
        return -code error "$path: stack current [format %.3g $middle] A against matched leakage [format %.3g $leak] A at vdd/2"
    }
    return $curves
}

# Capacitance of each fixture against line voltage, from line_ac.dat: bias,
# then c_on c_off c_match c_miss c_rep on each line
proc model_blocks::line_ac {path} {
    set text [read_text $path]
    set names {v c_on c_off c_match c_miss c_rep}
    set curves [dict create]
    set previous {}
    set number 0
    foreach line [split [string trim $text] "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            return -code error "$path line $number: [llength $fields] values, expected 6"
        }
        foreach value $fields name $names {
            if {![string is double -strict $value]} {
                return -code error "$path line $number: not a number \"$value\""
            }
            if {$name ne "v" && $value <= 0} {
                return -code error "$path line $number: $name is not positive"
            }
            dict lappend curves $name $value
        }
        set bias [lindex $fields 0]
        if {$previous ne "" && $bias <= $previous} {
            return -code error "$path line $number: bias does not increase"
        }
        set previous $bias
    }
    if {$number < 3} {
        return -code error "$path holds $number bias points, need at least 3"
    }
    return $curves
}

# Linear interpolation in a table with increasing xs, held flat past its ends
proc model_blocks::Interpolate {xs ys x} {
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$x >= [lindex $xs end]} {
        return [lindex $ys end]
    }
    set i 0
    while {[lindex $xs $i+1] < $x} {
        incr i
    }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $i+1]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# The model's tables on points grid points from 0 V to vdd
proc model_blocks::tables {dc ac vdd points} {
    set volts [dict get $dc v]
    set bias [dict get $ac v]
    set tables [dict create]
    for {set p 0} {$p < $points} {incr p} {
        set v [expr {$vdd * $p / ($points - 1)}]
        set on [Interpolate $volts [dict get $dc i_on] $v]
        set off [Interpolate $volts [dict get $dc i_off] $v]
        dict lappend tables i_source [expr {$on - $off}]
        dict lappend tables i_slice $off
        dict lappend tables i_leak [Interpolate $volts [dict get $dc i_match] $v]
        dict lappend tables i_stack [Interpolate $volts [dict get $dc i_stack] $v]
        dict lappend tables i_replica [Interpolate $volts [dict get $dc i_rep] $v]
        set slice [Interpolate $bias [dict get $ac c_on] $v]
        dict lappend tables c_line [expr {$slice + [Interpolate $bias [dict get $ac c_match] $v]}]
        dict lappend tables c_replica [expr {$slice + [Interpolate $bias [dict get $ac c_rep] $v]}]
    }
    return $tables
}

# TIMING RUN

# Least-squares fit of delay = a + b ln(1 V / |dV|) to {dV delay} pairs
proc model_blocks::fit_log {pairs} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach pair $pairs {
        lassign $pair dv delay
        if {$dv == 0} {
            return -code error "fit_log: zero input difference"
        }
        set x [expr {log(1.0 / abs($dv))}]
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $delay}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $delay}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$n < 2 || $spread <= 1e-12 * max(1.0, $n * $sxx)} {
        return -code error "fit_log: need at least two distinct input differences, got $n points"
    }
    set b [expr {($n * $sxy - $sx * $sy) / $spread}]
    set a [expr {($sy - $b * $sx) / $n}]
    list $a $b
}

proc model_blocks::Cross {wave name level direction after until what} {
    if {[catch {wave::cross $wave $name $level $direction $after $until} time]} {
        return -code error "$what: $time"
    }
    return $time
}

# Mean of a list of numbers
proc model_blocks::Mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    expr {$sum / [llength $values]}
}

# Whether held line r set its predict latch, from its TRIP at PREDICT: 1 for
# cut, 0 for kept, or an empty string where TRIP is too near the middle
proc model_blocks::cut_state {wave r predict vdd} {
    variable trip_low
    variable trip_high
    set level [expr {[wave::value $wave v(trip$r) $predict] / $vdd}]
    if {$level >= $trip_high} {
        return 1
    }
    if {$level <= $trip_low} {
        return 0
    }
    return {}
}

# Strobe delays, reset, trip lag and sense delays from timing.dat, with trip
# the replica slice's static trip point from the line run
proc model_blocks::timing {path vdd trip} {
    variable timing_edges
    variable timing_stop
    variable clock_period
    variable early_search
    variable clock_search
    variable switch_node
    set wave [wave::read $path]
    set half [expr {$vdd / 2}]
    set figures [dict create]
    set rise_pairs {}
    set fall_pairs {}
    set miss_sae {}
    set miss_predict {}
    set undecided 0

    for {set k 1} {$k < [llength $timing_edges]} {incr k} {
        set nominal [lindex $timing_edges $k]
        if {$k + 1 < [llength $timing_edges]} {
            set end [lindex $timing_edges $k+1]
        } else {
            set end $timing_stop
        }
        set what "search $k"
        set rise [Cross $wave v(clk) $half rise [expr {$nominal - $clock_period / 4}] \
                      [expr {$nominal + $clock_period / 4}] $what]
        set fall [Cross $wave v(clk) $half fall $rise $end $what]
        set reset [Cross $wave v(rst) $half rise $rise $end "$what RST"]
        set on [Cross $wave v(xslicerep.$switch_node) $half fall $reset $end "$what source switch"]
        set crossing [Cross $wave v(ml_rep) $trip rise $on $end "$what replica"]
        set predict [Cross $wave v(predict) $half rise $on $end "$what PREDICT"]
        set sae [Cross $wave v(sae) $half rise $rise $end "$what SAE"]

        # The replica starts the search at its full level
        set top [wave::value $wave v(ml_rep) $rise]
        if {$top < 0.8 * $vdd} {
            return -code error "$what: replica at [format %.3f $top] V before reset"
        }
        set high [Cross $wave v(ml_rep) [expr {0.9 * $top}] fall $rise $on "$what replica reset"]
        set low [Cross $wave v(ml_rep) [expr {0.1 * $top}] fall $high $on "$what replica reset"]

        dict lappend figures t_reset_rise [expr {$reset - $rise}]
        dict lappend figures reset_tau [expr {($low - $high) / log(9.0)}]
        dict lappend figures t_source_on [expr {$on - $rise}]
        dict lappend figures d_predict [expr {$predict - $crossing}]
        if {$k == $early_search} {
            if {$fall > $predict} {
                return -code error "$what: CLK falls after PREDICT"
            }
            dict lappend figures d_sae_predict [expr {$sae - $predict}]
        }
        if {$k == $clock_search} {
            if {$fall < $predict} {
                return -code error "$what: CLK falls before PREDICT"
            }
            dict lappend figures d_sae_clock [expr {$sae - $fall}]
        }

        # The level at which the matched row's TRIP falls, behind its line
        set tripped [Cross $wave v(trip_rise) $half fall $on $end "$what TRIP of the rising line"]
        dict lappend figures trip_fall_v [wave::value $wave v(ml_rise) $tripped]

        # Slice 7 sits 700 mV below VREF in searches 1 and 3
        if {$k != $early_search} {
            if {[cut_state $wave 7 $predict $vdd] ne "1"} {
                return -code error "$what: slice 7 is not cut"
            }
            set cut [Cross $wave v(xslice7.$switch_node) $half rise $predict $end "$what cut of slice 7"]
            dict lappend figures d_cut [expr {$cut - $predict}]
        }

        # Every MATCH whose level changes gives one point. A cut line gives a
        # point of the forced miss, and any other line one of the sense law.
        set vref [wave::value $wave v(vref) $sae]
        for {set r 0} {$r < 16} {incr r} {
            set state [cut_state $wave $r $predict $vdd]
            if {$state eq ""} {
                incr undecided
                continue
            }
            set dv [expr {[wave::value $wave v(ml$r) $sae] - $vref}]
            set before [expr {[wave::value $wave v(match$r) $sae] > $half}]
            if {$state} {
                if {!$before} {
                    continue
                }
                set done [Cross $wave v(match$r) $half fall $predict $end "$what MATCH of cut line $r"]
                if {$k == $clock_search} {
                    lappend miss_sae [expr {$done - $sae}]
                } elseif {$k == $early_search} {
                    lappend miss_predict [expr {$done - $predict}]
                }
                continue
            }
            if {$before == ($dv > 0)} {
                continue
            }
            set direction [expr {$dv > 0 ? "rise" : "fall"}]
            if {[catch {wave::cross $wave v(match$r) $half $direction $sae $end} done]} {
                continue
            }
            lappend ${direction}_pairs [list $dv [expr {$done - $sae}]]
        }
    }

    set result [dict create]
    dict for {name values} $figures {
        dict set result $name [Mean $values]
    }
    foreach direction {rise fall} {
        set pairs [set ${direction}_pairs]
        if {[llength $pairs] < 4} {
            return -code error "$path: only [llength $pairs] sense decisions that $direction"
        }
        lassign [fit_log $pairs] a b
        dict set result sense_${direction}_a $a
        dict set result sense_${direction}_b $b
        dict set result sense_${direction}_points [llength $pairs]
    }

    # The forced miss follows SAE when the cut came long before it, and the
    # cut itself when SAE waited for PREDICT
    foreach {name values} [list "SAE" $miss_sae "PREDICT" $miss_predict] {
        if {[llength $values] < 2} {
            return -code error "$path: only [llength $values] cut lines whose MATCH falls after $name"
        }
    }
    dict set result d_miss_sae [Mean $miss_sae]
    dict set result d_miss_cut [expr {[Mean $miss_predict] - [dict get $result d_cut]}]
    dict set result miss_points [expr {[llength $miss_sae] + [llength $miss_predict]}]
    dict set result undecided_lines $undecided
    return $result
}

# PARAMETER FILE
# Plain name = value lines with plain exponents, which the model reads with
# $sscanf. A SPICE suffix would be misread there without a warning.

proc model_blocks::write_params {path scalars tables} {
    set lines {}
    dict for {name value} $scalars {
        if {![string is double -strict $value]} {
            return -code error "parameter $name is not a number: \"$value\""
        }
        lappend lines [format "%s = %.9e" $name $value]
    }
    dict for {name values} $tables {
        set p 0
        foreach value $values {
            lappend lines [format "%s.%d = %.9e" $name $p $value]
            incr p
        }
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}
