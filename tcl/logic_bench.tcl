set root [file dirname [file dirname [file normalize [info script]]]]

# BENCHES
set benches {
    logic {
        top     prienc_tb
        sources {benches/prienc_tb.sv rtl/tcam_prienc.sv}
        figures {mismatches vectors}
    }
    reset {
        top     prienc_reset_tb
        sources {benches/prienc_reset_tb.sv rtl/tcam_prienc.sv}
        figures {unknown_outputs}
    }
}

# READING THE OUTPUT
# Every named figure must appear exactly once as a whole non-negative count.
# Other lines are left out, because each printed name = number would be judged.
proc figures {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=(.*)$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        set value [string trim $value]
        if {![string is digit -strict $value]} {
            return -code error "$name reads '$value'"
        }
        if {[dict exists $values $name]} {
            return -code error "$name is printed more than once"
        }
        dict set values $name [scan $value %d]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            return -code error "no line for $name"
        }
    }
    set ordered [dict create]
    foreach name $names {
        dict set ordered $name [dict get $values $name]
    }
    return $ordered
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# COMPILE AND RUN
# A failure quotes the end of its log without the figure lines, which must not
# reach the output of a bench that failed.
proc step {what log command} {
    set program [lindex $command 0]
    if {[auto_execok $program] eq ""} {
        return -code error "$program is not on PATH"
    }
    if {[catch {exec {*}$command >& $log} message]} {
        set lines [split [string trim [read_text $log]] \n]
        set tail [lrange [lsearch -all -inline -not -regexp $lines {^\s*\w+\s*=}] end-3 end]
        return -code error "$what failed ($message): [join $tail { / }]"
    }
    return [read_text $log]
}

proc simulate {top sources names folder} {
    file mkdir $folder
    set paths {}
    foreach source $sources {
        set path [file join $::root $source]
        if {![file isfile $path]} {
            return -code error "$path is missing"
        }
        lappend paths $path
    }
    set image [file join $folder $top.vvp]
    file delete $image

    step "compiling $top" [file join $folder $top.compile.log] \
        [list iverilog -g2012 -Wall -s $top -o $image {*}$paths]
    set text [step "running $top" [file join $folder $top.log] [list vvp -n $image]]

    # vvp exits 0 after a runtime error, which it reports on a line of its own.
    if {[regexp -line {^.*VVP ERROR.*$} $text line]} {
        return -code error "running $top reports '[string trim $line]'"
    }
    return [figures $text $names]
}

proc bench {name folder} {
    if {![dict exists $::benches $name]} {
        return -code error "unknown bench '$name', expected one of: [dict keys $::benches]"
    }
    set entry [dict get $::benches $name]
    simulate [dict get $entry top] [dict get $entry sources] [dict get $entry figures] $folder
}

proc run_folder {name} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    return [file join $::root build logic $name]
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tcl/logic_bench.tcl BENCH, BENCH one of: [dict keys $benches]"
        exit 2
    }
    set name [lindex $argv 0]
    if {[catch {bench $name [run_folder $name]} values]} {
        puts stderr "logic_bench: $values"
        exit 1
    }
    dict for {figure value} $values {
        puts "$figure = $value"
    }
}
