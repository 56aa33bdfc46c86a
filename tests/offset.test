package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join $root build sa offset_test]
file delete -force $scratch
file mkdir $scratch
source [file join $root tcl offset.tcl]

proc case_threshold {name} {
    set value [offset::threshold [offset::read_decisions [file join $::cases $name]]]
    return [format %.3f [expr {$value * 1e3}]]
}

proc run_post {directory} {
    set status [catch {
        exec env SIGNOFF_DIR=$directory [info nameofexecutable] \
            [file join $::root tcl offset_post.tcl] 2>@1
    } output]
    return [list $status $output]
}

# Runs the offset bench at tt and returns offset_mv of each run, in sample order.
# A label is run once and its result reused.
proc bench_offset {label samples args} {
    if {[info exists ::measured($label)]} {
        return $::measured($label)
    }
    set folder [file join $::scratch $label]
    # A row missed by a few samples makes signoff exit non-zero, so the
    # status is kept only to report when the runs themselves are missing.
    set status [catch {exec signoff sim [file join $::root signoff daematchsense.toml] offset \
        --corner tt --samples $samples -j 1 --out $folder {*}$args 2>@1} output]
    set logs [lsort -dictionary [glob -nocomplain -directory [file join $folder spec offset] */post.log]]
    if {$logs eq ""} {
        error "no offset runs in $folder (signoff status $status): $output"
    }
    set values {}
    foreach log $logs {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {![regexp {offset_mv = (-?[0-9.]+)} $text -> value]} {
            error "no offset_mv in $log"
        }
        lappend values $value
    }
    if {[llength $values] != max(1, $samples)} {
        error "expected [expr {max(1, $samples)}] runs in $folder, found [llength $values]"
    }
    set ::measured($label) $values
    return $values
}


# THRESHOLD ON KNOWN FILES
test offset-1 {flip at +10 mV, lines out of order} -body {
    case_threshold offset_plus10.txt
} -result 10.016

test offset-2 {flip at -10 mV, lines in falling order} -body {
    case_threshold offset_minus10.txt
} -result -10.001

test offset-3 {polarity swapped} -body {
    case_threshold offset_swapped.txt
} -returnCodes error -match glob -result {*polarity is swapped*}

test offset-4 {never flips} -body {
    case_threshold offset_never.txt
} -returnCodes error -match glob -result {*never flips*}

test offset-5 {garbled line} -body {
    case_threshold offset_garbled.txt
} -returnCodes error -match glob -result {*line 5 has no 0 or 1 decision*}

test offset-6 {missing file} -body {
    case_threshold offset_absent.txt
} -returnCodes error -match glob -result {no decision file at *}

test offset-7 {bracket wider than the resolution} -body {
    case_threshold offset_wide.txt
} -returnCodes error -match glob -result {*wider than*}

test offset-8 {decisions cross over} -body {
    case_threshold offset_tangled.txt
} -returnCodes error -match glob -result {*not monotonic*}

test offset-9 {search range too short} -body {
    case_threshold offset_narrow.txt
} -returnCodes error -match glob -result {*less than +-40 mV*}

test offset-10 {empty file} -setup {
    close [open [file join $scratch empty.txt] w]
} -body {
    offset::read_decisions [file join $scratch empty.txt]
} -returnCodes error -match glob -result {*holds no decisions}

# POST SCRIPT
test offset-11 {post prints the figure and the CPU time} -setup {
    file mkdir [file join $scratch post_good]
    file copy -force [file join $cases offset_minus10.txt] \
        [file join $scratch post_good offset_decisions.txt]
    file copy -force [file join $cases cpu_known.txt] [file join $scratch post_good cpu.txt]
} -body {
    run_post [file join $scratch post_good]
} -result {0 {offset_mv = -10.001
cpu_s = 130.00}}

test offset-11a {post fails without the CPU time} -setup {
    file mkdir [file join $scratch post_no_cpu]
    file copy -force [file join $cases offset_minus10.txt] \
        [file join $scratch post_no_cpu offset_decisions.txt]
} -body {
    run_post [file join $scratch post_no_cpu]
} -match glob -result {1 {offset: cannot read */cpu.txt*}}

test offset-11b {post fails on a garbled CPU time} -setup {
    file mkdir [file join $scratch post_bad_cpu]
    file copy -force [file join $cases offset_minus10.txt] \
        [file join $scratch post_bad_cpu offset_decisions.txt]
    file copy -force [file join $cases cpu_garbled.txt] [file join $scratch post_bad_cpu cpu.txt]
} -body {
    run_post [file join $scratch post_bad_cpu]
} -match glob -result {1 {offset: *bad tick count "123e5"*}}

test offset-12 {post fails without a file} -setup {
    file mkdir [file join $scratch post_empty]
} -body {
    run_post [file join $scratch post_empty]
} -match glob -result {1 {offset: no decision file at *}}

test offset-13 {post fails when the decision never flips} -setup {
    file mkdir [file join $scratch post_never]
    file copy -force [file join $cases offset_never.txt] \
        [file join $scratch post_never offset_decisions.txt]
} -body {
    run_post [file join $scratch post_never]
} -match glob -result {1 *never flips*}

# KNOWN ANSWERS ON THE BENCH
# With mismatch off the slice keeps a small systematic offset, so the series source is read
# against a run without it. One step of the search is 0.195 mV.
set step 0.2
test offset-14 {+10 mV in series reads +10 mV} -body {
    set base [bench_offset nominal 0]
    set plus [bench_offset plus 0 --at vos_test=0.01]
    expr {abs($plus - $base - 10.0) <= $step}
} -result 1

test offset-15 {-10 mV in series reads -10 mV} -body {
    set base [bench_offset nominal 0]
    set minus [bench_offset minus 0 --at vos_test=-0.01]
    expr {abs($minus - $base + 10.0) <= $step}
} -result 1

test offset-16 {one sample measured twice agrees within one step} -body {
    set first [bench_offset sample_first 2 --seed 7]
    set second [bench_offset sample_second 2 --seed 7]
    set agree {}
    foreach a $first b $second {
        lappend agree [expr {abs($a - $b) <= $step}]
    }
    set agree
} -result {1 1}

test offset-17 {a sample keeps its draw through the search} -body {
    set first [bench_offset sample_first 2 --seed 7]
    set shifted [bench_offset sample_shifted 2 --seed 7 --at vos_test=0.01]
    set agree {}
    foreach a $first b $shifted {
        lappend agree [expr {abs($b - $a - 10.0) <= $step}]
    }
    set agree
} -result {1 1}

cleanupTests
