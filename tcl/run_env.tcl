# SIGNOFF ENVIRONMENT
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return -code error "$name is not set"
    }
    return $::env($name)
}

proc supply {} {
    set vdd [setting SIGNOFF_VDD]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        return -code error "bad SIGNOFF_VDD \"$vdd\""
    }
    return $vdd
}

# CPU TIME

# User plus system seconds of the ngspice run, from the cpu.txt that the deck
# writes: the clock tick rate on one line, then the process's /proc stat line
proc cpu_seconds {path} {
    if {![file readable $path]} {
        return -code error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] != 2} {
        return -code error "$path holds [llength $lines] lines, expected 2"
    }
    lassign $lines rate stat
    set rate [string trim $rate]
    if {![string is digit -strict $rate] || $rate == 0} {
        return -code error "$path: bad clock tick rate \"$rate\""
    }

    # The command name sits in parentheses and may hold spaces, so the
    # fields are counted from the last closing parenthesis, which ends field 2.
    if {![regexp {^\s*\d+ \(.*\) (.*)$} $stat -> rest]} {
        return -code error "$path: not a /proc stat line"
    }
    set fields [regexp -all -inline {\S+} $rest]
    if {[llength $fields] < 13} {
        return -code error "$path: stat line too short"
    }
    set user [lindex $fields 11]
    set system [lindex $fields 12]
    foreach ticks [list $user $system] {
        if {![string is digit -strict $ticks]} {
            return -code error "$path: bad tick count \"$ticks\""
        }
    }
    expr {double($user + $system) / $rate}
}
