namespace eval model_random {
    # Sense offset sigma 5.15 mV at tt is the CI offset run with 30 fixed seeds
    # (schematic slice). Trip-point sigma 5.2 mV is the largest trip-point sigma
    # of the predict-margin mismatch run (30 seeds, ss_cold, line W). Source
    # sigma 3.5% comes from the same run's matched-margin sigma at ss_cold
    # (55 mV on a line near 1.1 V at PREDICT), once both trip points are taken
    # out and the rest is split evenly between the line's source and the
    # replica's.
    variable sigma_offset 5.15e-3
    variable sigma_trip 5.2e-3
    variable sigma_source 0.035
    variable seed 1
    variable counts {searches hits missed_hits false_hits missed_lines false_lines}
}
source [file join [file dirname [file normalize [info script]]] run_env.tcl]

# Only $fatal makes vvp exit non-zero, and its message goes to stdout, so
# the log is searched as well
proc model_random::vvp {compiled log arguments} {
    if {[catch {exec vvp -n $compiled {*}$arguments >& $log} message]} {
        return -code error "model run failed, see $log: $message"
    }
    set text [read_text $log]
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $text line]} {
        return -code error "model run: $line"
    }
}

proc model_random::read_counts {path} {
    variable counts
    set text [read_text $path]
    set result [dict create]
    set number 0
    foreach line [split [string trim $text] "\n"] {
        incr number
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 1]]} {
            return -code error "$path line $number: bad line \"$line\""
        }
        dict set result {*}$line
    }
    foreach name $counts {
        if {![dict exists $result $name]} {
            return -code error "$path: no $name"
        }
    }
    return $result
}

# Searches over random tables with the offsets and mismatch scaled by scale.
# The offset's mean and sigma (V) default to those of the schematic slice, and
# the mean is never scaled.
proc model_random::run {compiled params out log searches scale {offset_mean 0.0} {offset_sigma {}}} {
    variable sigma_offset
    variable sigma_trip
    variable sigma_source
    variable seed
    if {$offset_sigma eq ""} {
        set offset_sigma $sigma_offset
    }
    foreach value [list $offset_mean $offset_sigma] {
        if {![string is double -strict $value]} {
            return -code error "offset mean and sigma must be numbers in volts, got \"$value\""
        }
    }
    if {$offset_sigma < 0 || abs($offset_mean) > 0.1} {
        return -code error "offset mean $offset_mean V or sigma $offset_sigma V out of range, give volts"
    }
    vvp $compiled $log [list +params=$params +mode=random +searches=$searches +seed=$seed \
        +offset_scale=$scale +offset_mean=$offset_mean +sigma_offset=$offset_sigma \
        +sigma_trip=$sigma_trip +sigma_source=$sigma_source +out=$out]
    set result [read_counts $out]
    if {[dict get $result searches] != $searches} {
        return -code error "$out: [dict get $result searches] searches, not $searches"
    }
    return $result
}
