package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set deck [file join $root tests cases prienc_cosim.cir]
set folder [file join $root build prienc_test]

# DECK PREPARATION
# ngspice lowers the case of a sim_args path and expands no variable in it, so $ROOT
# becomes the path from the run folder to the root, and the wrapper is read in here.
proc flatten {path relative} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^\.include\s+"?\$ROOT/([^"\s]+)"?\s*$} $line -> name]} {
            lappend lines {*}[flatten [file join $::root $name] $relative]
        } else {
            lappend lines [string map [list {$ROOT} $relative] $line]
        }
    }
    return $lines
}

proc run_deck {vdd relative} {
    foreach program {ngspice timeout} {
        if {[auto_execok $program] eq ""} {
            error "$program is not on PATH"
        }
    }
    set text [join [flatten $::deck $relative] \n]
    if {[regsub -line {^\.param vdd=\S+$} $text ".param vdd=$vdd" text] != 1} {
        error "the deck sets no single .param vdd"
    }

    # Icarus can leave ngspice hanging when it finds no file or a garbled one, so check
    # that each file is there and bound the run.
    file mkdir $::folder
    set files [regexp -all -inline {sim_args\s*=\s*\[\s*"([^"]+)"} $text]
    if {$files eq ""} {
        error "the deck loads no Verilog through d_cosim"
    }
    foreach {match file} $files {
        if {![file isfile [file join $::folder $file]]} {
            error "[file join $::folder $file] is missing (make rtl builds it)"
        }
    }

    set name prienc_cosim_$vdd.cir
    set handle [open [file join $::folder $name] w]
    puts $handle $text
    close $handle
    set here [pwd]
    cd $::folder
    try {
        set log [exec timeout -s KILL 60 ngspice -b $name 2>@1]
    } finally {
        cd $here
    }
    foreach pattern {{mismatched XSPICE/co-simulator} {(?m)^Error}} {
        if {[regexp $pattern $log line]} {
            error "ngspice reports '$line'"
        }
    }
    return $log
}

# READING THE LOG
proc measures {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc level {values name vdd} {
    if {![dict exists $values $name]} {
        error "no line for $name in the ngspice output"
    }
    set volts [dict get $values $name]
    if {![string is double -strict $volts]} {
        error "$name reads '$volts'"
    }
    if {abs($volts) < 0.05 * $vdd} {
        return 0
    }
    if {abs($volts - $vdd) < 0.05 * $vdd} {
        return 1
    }
    error "$name is $volts V, at neither rail of $vdd V"
}

proc sample {values tag vdd} {
    set hit [level $values hit_$tag $vdd]
    set addr 0
    foreach bit {3 2 1 0} {
        set addr [expr {2 * $addr + [level $values addr${bit}_$tag $vdd]}]
    }
    return [list $hit $addr]
}

# One run for each supply, shared by its samples. A failed run fails every sample.
proc outcome {vdd} {
    global runs
    if {![info exists runs($vdd)]} {
        set runs($vdd) [list [catch {measures [run_deck $vdd ../..]} result] $result]
    }
    lassign $runs($vdd) failed result
    if {$failed} {
        error $result
    }
    return $result
}

# EXPECTED SAMPLES
# time (ns), HIT, ADDR, case
set expected {
    7    0 0  {reset while every line matches}
    12   1 0  {bit 0 alone}
    17   0 0  {no match}
    22   1 15 {bit 15 alone}
    27   1 4  {one match}
    32   1 5  {several matches}
    37   1 1  {every line but bit 0}
    42   1 8  {a pattern set just after the edge is not yet seen}
    47   1 2  {that pattern at the next edge}
    52   1 14 {a pattern set just before the edge}
    54.5 1 14 {reset asserted between edges has not acted}
    57   0 0  {reset while a line matches}
    62   1 9  {first edge out of reset}
    67   1 0  {MATCH0 alone at 0.55 vdd}
    72   0 0  {MATCH0 alone at 0.45 vdd}
}

# ENCODING AT NOMINAL AND LOWEST SUPPLY
set group 1
foreach vdd {1.8 1.62} {
    set index 0
    foreach {time hit addr about} $expected {
        set tag [string map {. p} $time]
        test prienc-$group.[incr index] "$about, $time ns, $vdd V" -body {
            sample [outcome $vdd] $tag $vdd
        } -result [list $hit $addr]
    }
    incr group
}

# DECODING A KNOWN LOG
test prienc-3.1 {address bits are weighted ADDR3 down to ADDR0} -body {
    sample [measures "hit_1 = 1.8\naddr0_1 = 1.80e+00\naddr1_1 = 1.79\naddr2_1 = 0.0\naddr3_1 = 1.8"] 1 1.8
} -result {1 11}

test prienc-3.2 {a low HIT with a high ADDR0 reads as such} -body {
    sample [measures "hit_1 = 0.02\naddr0_1 = 1.62\naddr1_1 = 0\naddr2_1 = 0\naddr3_1 = 0"] 1 1.62
} -result {0 1}

# MISSING OR GARBLED INPUT
test prienc-4.1 {a missing sample line fails} -body {
    sample [measures "hit_1 = 1.8\naddr0_1 = 0\naddr1_1 = 0\naddr3_1 = 0"] 1 1.8
} -returnCodes error -result {no line for addr2_1 in the ngspice output}

test prienc-4.2 {an output at mid-rail fails} -body {
    sample [measures "hit_1 = 0.9\naddr0_1 = 0\naddr1_1 = 0\naddr2_1 = 0\naddr3_1 = 0"] 1 1.8
} -returnCodes error -match glob -result {hit_1 is 0.9 V, at neither rail*}

test prienc-4.3 {an output at another supply fails} -body {
    sample [measures "hit_1 = 1.8\naddr0_1 = 0\naddr1_1 = 0\naddr2_1 = 0\naddr3_1 = 0"] 1 1.62
} -returnCodes error -match glob -result {hit_1 is 1.8 V, at neither rail*}

test prienc-4.4 {a value that is not a number fails} -body {
    sample [measures "hit_1 = failed\naddr0_1 = 0\naddr1_1 = 0\naddr2_1 = 0\naddr3_1 = 0"] 1 1.8
} -returnCodes error -result {hit_1 reads 'failed'}

test prienc-4.5 {an empty log fails} -body {
    sample [measures ""] 1 1.8
} -returnCodes error -result {no line for hit_1 in the ngspice output}

test prienc-4.6 {a missing compiled encoder fails before ngspice starts} -body {
    run_deck 1.8 ../missing
} -returnCodes error -match glob -result {*missing/build/rtl/tcam_prienc.vvp is missing*}

test prienc-4.7 {a missing ngspice fails} -setup {
    set path $env(PATH)
    set env(PATH) ""
    array unset ::auto_execs
} -body {
    run_deck 1.8 ../..
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result {ngspice is not on PATH}

cleanupTests
