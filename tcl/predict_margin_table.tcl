namespace eval margin_table {
    variable margins {match_margin_mv miss_margin_mv dynamic_margin_mv match_margin_m_mv
        match_margin_w_mv match_margin_f_mv miss_margin_w_mv dynamic_margin_m_mv
        dynamic_margin_w_mv dynamic_margin_f_mv match_minus_vref_mv}
    variable trips {trip_m_v trip_w_v trip_f_v}
    variable peaks {predict_runt_pct}
}

# SAMPLES
# signoff leaves each sample's post output in spec/predict/CORNER_sample_N/post.log

proc margin_table::read_figures {path} {
    if {![file readable $path]} {
        return -code error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = ([-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?)$} $line -> name value]} {
            return -code error "$path line $number is not a figure: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

proc margin_table::read_samples {directory corner count} {
    set samples {}
    for {set n 1} {$n <= $count} {incr n} {
        lappend samples [read_figures [file join $directory spec predict ${corner}_sample_$n post.log]]
    }
    set extra [file join $directory spec predict ${corner}_sample_[expr {$count + 1}]]
    if {[file exists $extra]} {
        return -code error "$corner has more than $count samples"
    }
    return $samples
}

# STATISTICS

proc margin_table::column {samples name} {
    lmap sample $samples {
        if {![dict exists $sample $name]} {
            return -code error "a sample has no $name"
        }
        dict get $sample $name
    }
}

proc margin_table::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Sample standard deviation
proc margin_table::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        return -code error "sigma needs at least two samples"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# Lowest value, or highest for a count of errors, and the sample (from 1)
# that gave it
proc margin_table::worst {values {sense lowest}} {
    set best {}
    set n 0
    foreach value $values {
        incr n
        if {$best eq ""
            || ($sense eq "lowest" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
            set best [list $value $n]
        }
    }
    return $best
}

proc margin_table::summary {samples} {
    variable margins
    variable trips
    variable peaks
    set result [dict create]
    foreach name [concat $margins $trips $peaks] {
        set values [column $samples $name]
        set direction [expr {$name in $peaks ? "highest" : "lowest"}]
        dict set result $name [dict create mean [mean $values] sigma [sigma $values] \
                                   worst [worst $values $direction]]
    }
    set wrong [column $samples wrong_decisions]
    dict set result wrong_decisions [dict create mean [mean $wrong] sigma [sigma $wrong] \
        worst [worst $wrong highest] samples [llength [lsearch -all -not -exact $wrong 0]]]
    return $result
}

# TABLE

proc margin_table::table {corners} {
    variable margins
    variable trips
    variable peaks
    set lines {}
    lappend lines "| Corner | Figure | Mean | Sigma | Worst (sample) | Mean - 5 sigma |" \
        "| --- | --- | --- | --- | --- | --- |"
    dict for {corner summary} $corners {
        foreach name [concat $margins $trips $peaks] {
            dict with summary $name {}
            lassign $worst low sample
            set five [expr {$name in $margins ? [format %.1f [expr {$mean - 5 * $sigma}]] : ""}]
            set digits [expr {$name in $trips ? "%.4f" : "%.1f"}]
            lappend lines [format "| %s | %s | $digits | $digits | $digits (%d) | %s |" \
                               $corner $name $mean $sigma $low $sample $five]
        }
        dict with summary wrong_decisions {
            lassign $worst high sample
            lappend lines [format "| %s | wrong_decisions | %.2f | %.2f | %d (%d) |  |" \
                               $corner $mean $sigma $high $sample]
        }
    }
    join $lines "\n"
}

proc margin_table::main {arguments} {
    if {[llength $arguments] < 4} {
        return -code error "usage: tclsh tcl/predict_margin_table.tcl RUN_DIRECTORY OUTPUT SAMPLES CORNER..."
    }
    set corners [lassign $arguments directory output count]
    if {![string is integer -strict $count] || $count < 2} {
        return -code error "bad sample count \"$count\""
    }
    set summaries [dict create]
    foreach corner $corners {
        dict set summaries $corner [summary [read_samples $directory $corner $count]]
    }
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel [table $summaries]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {margin_table::main $argv} message]} {
        puts stderr "predict_margin_table: $message"
        exit 1
    }
}
