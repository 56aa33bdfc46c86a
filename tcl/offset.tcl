namespace eval offset {
    variable resolution 0.25e-3 ;# widest bracket accepted, in volts
    variable span 0.04           ;# both ends must be searched at least this far, in volts
}

# READ DECISIONS
proc offset::read_decisions {path} {
    if {![file readable $path]} {
        error "no decision file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2} {
            error "$path line $number is not an input and a decision: $line"
        }
        lassign $line input decision
        if {![string is double -strict $input]} {
            error "$path line $number has no numeric input: $line"
        }
        if {$decision ni {0 1}} {
            error "$path line $number has no 0 or 1 decision: $line"
        }
        lappend records [list [expr {double($input)}] $decision]
    }
    if {[llength $records] == 0} {
        error "$path holds no decisions"
    }
    return $records
}

# THRESHOLD
# Returns the input in volts where the decision turns from 0 to 1, the middle of the narrowest bracket.
proc offset::threshold {records} {
    variable resolution
    variable span

    set sorted [lsort -real -index 0 $records]
    set lowest [lindex $sorted 0 0]
    set highest [lindex $sorted end 0]
    if {$lowest > -$span || $highest < $span} {
        error [format "search covers %.1f to %.1f mV, less than +-%.0f mV" \
            [expr {$lowest * 1e3}] [expr {$highest * 1e3}] [expr {$span * 1e3}]]
    }

    set zeros {}
    set ones {}
    foreach record $sorted {
        lassign $record input decision
        if {$decision} {lappend ones $input} else {lappend zeros $input}
    }
    if {[llength $zeros] == 0 || [llength $ones] == 0} {
        error "decision never flips inside the search range"
    }

    set below [tcl::mathfunc::max {*}$zeros]
    set above [tcl::mathfunc::min {*}$ones]
    if {$below >= $above} {
        if {[tcl::mathfunc::max {*}$ones] < [tcl::mathfunc::min {*}$zeros]} {
            error "decision falls as the input rises, so the polarity is swapped"
        }
        error [format "decisions are not monotonic between %.3f and %.3f mV" \
            [expr {$above * 1e3}] [expr {$below * 1e3}]]
    }
    if {$above - $below > $resolution} {
        error [format "bracket of %.3f mV is wider than the %.3f mV resolution" \
            [expr {($above - $below) * 1e3}] [expr {$resolution * 1e3}]]
    }
    return [expr {($below + $above) / 2.0}]
}
