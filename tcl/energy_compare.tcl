namespace eval energy_compare {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target 0.75
}
source [file join $energy_compare::root tcl run_env.tcl]

# FIGURES
# A post log holds one "name = number" a line and nothing else

proc energy_compare::read_figures {path} {
    set figures [dict create]
    set number 0
    foreach line [split [string trimright [read_text $path]] "\n"] {
        incr number
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
            || ![string is double -strict $value]} {
            return -code error "$path line $number: not \"name = number\""
        }
        if {[dict exists $figures $name]} {
            return -code error "$path line $number: $name given twice"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        return -code error "$path holds no figures"
    }
    return $figures
}

proc energy_compare::figure {figures name path} {
    if {![dict exists $figures $name]} {
        return -code error "$path has no $name"
    }
    dict get $figures $name
}

# TABLE
# Rows of the table: label, figure, and whether the conventional controller
# may lack the part

set energy_compare::parts {
    {"Search lines, 16 drivers" search_lines_pj 0}
    {"Timing" timing_pj 0}
    {"ml_bias" bias_pj 1}
    {"Rest (idle slices, cells, bit and word line drivers)" rest_pj 0}
    {"Controllers of lines M, W and F" controllers_pj 0}
    {"Sense amplifiers of lines M, W and F" sense_pj 0}
    {"Whole bench" total_pj 0}
}

set energy_compare::lines {
    {"Matched line, controller" matched_line_pj}
    {"Cut or discharged line, controller" cut_line_pj}
    {"16-bit miss, controller" full_miss_line_pj}
    {"Matched line, controller and sense amplifier" matched_slice_pj}
    {"Cut or discharged line, controller and sense amplifier" cut_slice_pj}
    {"16-bit miss, controller and sense amplifier" full_miss_slice_pj}
}

set energy_compare::ratios {
    {"Controller" cut_to_matched}
    {"Controller and sense amplifier" cut_to_matched_slice}
}

proc energy_compare::cell {value} {
    format %.3f $value
}

proc energy_compare::ratio {predict conventional} {
    if {$predict == 0} {
        return "none"
    }
    format %.2f [expr {$conventional / $predict}]
}

# Verdict on the target of a cut line at most 0.75 of a matched line, both ways
proc energy_compare::verdict {predict path} {
    variable target
    set lines {}
    set missed 0
    foreach {name label} {cut_to_matched "controller alone"
        cut_to_matched_slice "controller and its sense amplifier"} {
        set value [figure $predict $name $path]
        if {$value <= $target} {
            lappend lines [format "Cut over matched, %s: %.3f, met (at most %.2f)" $label $value $target]
        } else {
            lappend lines [format "Cut over matched, %s: %.3f, missed by %.3f (at most %.2f)" \
                               $label $value [expr {$value - $target}] $target]
            set missed 1
        }
    }
    list $missed $lines
}

# The conventional controller must decide every search right
proc energy_compare::conventional_check {figures path} {
    set wrong [figure $figures wrong_decisions $path]
    if {$wrong != 0} {
        return -code error "$path: the conventional bench made $wrong wrong decisions"
    }
    format "Conventional at tt: no wrong decision, lines M, W and F precharged %.3f ns\
        after CLK rises, SAE %.3f ns after CLK falls, one-bit misses at least %.0f mV\
        below VREF and matched lines at least %.0f mV above it at SAE, CLK falling\
        to MATCH of the one-bit miss %.3f ns." \
        [figure $figures precharge_ns $path] [figure $figures sae_delay_ns $path] \
        [figure $figures miss_below_vref_mv $path] [figure $figures match_above_vref_mv $path] \
        [figure $figures miss_delay_ns $path]
}

proc energy_compare::report {predict_path conventional_path} {
    variable parts
    variable lines
    variable ratios
    set predict [read_figures $predict_path]
    set conventional [read_figures $conventional_path]

    set text {}
    lappend text "Energy per search at tt, schematic, nominal devices (pJ)" ""
    lappend text "| Part | Predict and terminate | Conventional | Conventional over predict |"
    lappend text "| --- | --- | --- | --- |"
    foreach row $parts {
        lassign $row label name optional
        set mine [figure $predict $name $predict_path]
        if {$optional && ![dict exists $conventional $name]} {
            lappend text "| $label | [cell $mine] | none | none |"
            continue
        }
        set theirs [figure $conventional $name $conventional_path]
        lappend text "| $label | [cell $mine] | [cell $theirs] | [ratio $mine $theirs] |"
    }
    lappend text "" "| Line | Predict and terminate | Conventional | Conventional over predict |"
    lappend text "| --- | --- | --- | --- |"
    foreach row $lines {
        lassign $row label name
        set mine [figure $predict $name $predict_path]
        set theirs [figure $conventional $name $conventional_path]
        lappend text "| $label | [cell $mine] | [cell $theirs] | [ratio $mine $theirs] |"
    }
    lappend text "" "| Cut over matched | Predict and terminate | Conventional |" "| --- | --- | --- |"
    foreach row $ratios {
        lassign $row label name
        lappend text "| $label | [cell [figure $predict $name $predict_path]] |\
            [cell [figure $conventional $name $conventional_path]] |"
    }
    lappend text "" [conventional_check $conventional $conventional_path]
    lassign [verdict $predict $predict_path] missed verdict
    lappend text "" {*}$verdict
    list $missed [join $text "\n"]
}

# MAIN

proc energy_compare::main {arguments} {
    if {[llength $arguments] != 3} {
        return -code error "usage: tclsh tcl/energy_compare.tcl PREDICT_LOG CONVENTIONAL_LOG OUTPUT"
    }
    lassign $arguments predict_path conventional_path output
    lassign [report $predict_path $conventional_path] missed text
    set channel [open $output w]
    puts $channel $text
    close $channel
    puts $text
    return $missed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {energy_compare::main $argv} missed]} {
        puts stderr "energy_compare: $missed"
        exit 1
    }
    if {$missed} {
        puts stderr "energy_compare: a cut line costs more than $energy_compare::target of a matched line"
        exit 1
    }
}
