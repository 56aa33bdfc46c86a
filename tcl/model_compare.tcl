namespace eval model_compare {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $model_compare::root tcl wave.tcl]
source [file join $model_compare::root tcl run_env.tcl]
source [file join $model_compare::root tcl model_stim.tcl]

# TRANSISTOR SEARCH

# Rising and falling clock edge of every search and of the capture edge,
# each within a quarter period of its drawn time
proc model_compare::clock_edges {wave vdd} {
    set period [dict get $model_stim::timing clock_period]
    set half [expr {$vdd / 2}]
    set edges {}
    set k 0
    foreach nominal [model_stim::edges] {
        set window [expr {$period / 4}]
        if {[catch {
            set rise [wave::cross $wave v(clk) $half rise [expr {$nominal - $window}] [expr {$nominal + $window}]]
            set fall [wave::cross $wave v(clk) $half fall $rise [expr {$rise + $period}]]
        } message]} {
            return -code error "clock edge $k: $message"
        }
        lappend edges [list $rise $fall]
        incr k
    }
    return $edges
}

# Hit flag and address of every key, read one edge later
proc model_compare::transistor_keys {wave edges vdd} {
    set read [dict get $model_stim::timing read_delay]
    set half [expr {$vdd / 2}]
    set rows {}
    for {set k 0} {$k < 16} {incr k} {
        set time [expr {[lindex $edges $k+1 0] + $read}]
        set hit [expr {[wave::value $wave v(hit) $time] > $half}]
        set address 0
        for {set bit 0} {$bit < 4} {incr bit} {
            if {[wave::value $wave v(addr$bit) $time] > $half} {
                incr address [expr {1 << $bit}]
            }
        }
        lappend rows [list $hit $address]
    }
    return $rows
}

# Lines that matched search k - 1 and miss search k by one bit alone, as
# {k line} pairs
proc model_compare::one_bit_falls {table} {
    set entries [dict get $table entries]
    set keys [dict get $table keys]
    set falls {}
    for {set k 1} {$k < [llength $keys]} {incr k} {
        set r 0
        foreach pattern $entries {
            if {[tcam::matches $pattern [lindex $keys $k-1]]
                && [tcam::mismatches $pattern [lindex $keys $k]] == 1} {
                lappend falls [list $k $r]
            }
            incr r
        }
    }
    return $falls
}

# CLK falling to MATCH falling through vdd/2 for each one-bit fall, which
# must come before the next search evaluates. A MATCH that does not fall in
# that window is a wrong decision of the circuit, not a failed measurement,
# and is returned with no delay.
proc model_compare::transistor_falls {wave edges falls vdd} {
    set half [expr {$vdd / 2}]
    set delays {}
    foreach fall $falls {
        lassign $fall k r
        set from [lindex $edges $k 1]
        set until [lindex $edges $k+1 1]
        if {[catch {wave::cross $wave v(match$r) $half fall $from $until} done]} {
            lappend delays [list $k $r {}]
        } else {
            lappend delays [list $k $r [expr {$done - $from}]]
        }
    }
    return $delays
}

# MODEL OUTPUT
# Lines "search K HIT ADDR REFERENCE_HIT REFERENCE_ADDR" and
# "fall K LINE MISMATCHES DELAY", as model/tcam_model_run.sv writes them

proc model_compare::read_model {path {count 16}} {
    set text [read_text $path]
    set keys [dict create]
    set falls [dict create]
    set number 0
    foreach line [split [string trim $text] "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            search {
                if {[llength $fields] != 6 || ![Integers [lrange $fields 1 end]]} {
                    return -code error "$path line $number: bad search line"
                }
                lassign $fields - k hit address
                dict set keys $k [list $hit $address]
            }
            fall {
                if {[llength $fields] != 5 || ![Integers [lrange $fields 1 3]]
                    || ![string is double -strict [lindex $fields 4]]} {
                    return -code error "$path line $number: bad fall line"
                }
                lassign $fields - k r mismatches delay
                dict set falls [list $k $r] $delay
            }
            default {
                return -code error "$path line $number: unknown line \"$line\""
            }
        }
    }
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $keys $k]} {
            return -code error "$path: no result for key $k"
        }
    }
    dict create keys $keys falls $falls
}

proc model_compare::Integers {values} {
    foreach value $values {
        if {![string is integer -strict $value]} {
            return 0
        }
    }
    return 1
}

# FIGURES

# Keys whose hit flag agrees, and whose address agrees where both hit
proc model_compare::addresses_identical {transistor model} {
    set count 0
    set k 0
    foreach row $transistor {
        lassign $row hit address
        lassign [dict get $model keys $k] model_hit model_address
        if {$hit == $model_hit && (!$hit || $address == $model_address)} {
            incr count
        }
        incr k
    }
    return $count
}

# Largest one-bit-miss delay of each side, and the error of the model's in
# percent of the transistors'. Each fall must be in both, and a fall that
# either side misses makes the error 100%.
proc model_compare::delay_error {transistor model} {
    set worst_transistor {}
    set worst_model {}
    set missing 0
    foreach row $transistor {
        lassign $row k r delay
        if {$delay eq "" || ![dict exists $model falls [list $k $r]]} {
            incr missing
            continue
        }
        set modelled [dict get $model falls [list $k $r]]
        if {$worst_transistor eq "" || $delay > $worst_transistor} {
            set worst_transistor $delay
        }
        if {$worst_model eq "" || $modelled > $worst_model} {
            set worst_model $modelled
        }
    }
    if {[llength $transistor] == 0} {
        return -code error "no one-bit fall to compare"
    }
    if {$worst_transistor ne "" && $worst_transistor <= 0} {
        return -code error "transistor delay [format %.3g $worst_transistor] s is not positive"
    }
    if {$missing > 0} {
        return [list $worst_transistor $worst_model 100.0 $missing]
    }
    list $worst_transistor $worst_model \
        [expr {100.0 * abs($worst_model - $worst_transistor) / $worst_transistor}] 0
}
