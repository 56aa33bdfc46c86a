package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl logic_bench.tcl]
set cases [file join $root tests cases]
set folder [file join $root build logic_test]

proc case_figures {name names} {
    figures [read_text [file join $::cases $name]] $names
}

proc case_bench {name names} {
    simulate $name [list tests/cases/$name.sv] $names [file join $::folder $name]
}

# Copy of the encoder with one edit, which must find its text
proc edited_rtl {name from to} {
    set text [read_text [file join $::root rtl tcam_prienc.sv]]
    if {[string first $from $text] < 0} {
        return -code error "rtl/tcam_prienc.sv holds no '$from'"
    }
    set path [file join $::folder $name tcam_prienc.sv]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# READING KNOWN OUTPUT
test logic-1.1 {figures of a known log, in the order asked} -body {
    case_figures logic_known.txt {vectors mismatches}
} -result {vectors 65536 mismatches 3}

test logic-1.2 {a vector count with a separator fails} -body {
    case_figures logic_garbled.txt {mismatches vectors}
} -returnCodes error -result {vectors reads '65,536'}

test logic-1.3 {a log cut before its last figure fails} -body {
    case_figures logic_cut.txt {mismatches vectors}
} -returnCodes error -result {no line for vectors}

test logic-1.4 {a figure printed twice fails} -body {
    case_figures logic_twice.txt {mismatches vectors}
} -returnCodes error -result {mismatches is printed more than once}

test logic-1.5 {a negative count fails} -body {
    case_figures logic_negative.txt {mismatches vectors}
} -returnCodes error -result {mismatches reads '-1'}

test logic-1.6 {an empty log fails} -body {
    figures "" {unknown_outputs}
} -returnCodes error -result {no line for unknown_outputs}

# FAILED COMPILE OR RUN
test logic-2.1 {a bench that does not compile fails} -body {
    case_bench logic_broken_tb {mismatches}
} -returnCodes error -match glob -result {compiling logic_broken_tb failed*}

test logic-2.2 {a fatal stop fails even after good figures} -body {
    case_bench logic_fatal_tb {mismatches vectors}
} -returnCodes error -match glob -result {running logic_fatal_tb failed*stopped after its figures*}

test logic-2.3 {a bench that prints no figures fails} -body {
    case_bench logic_silent_tb {unknown_outputs}
} -returnCodes error -result {no line for unknown_outputs}

test logic-2.4 {a vvp error with exit code 0 fails} -body {
    case_bench logic_vvp_error_tb {unknown_outputs}
} -returnCodes error -match glob -result {running logic_vvp_error_tb reports 'VVP ERROR*}

test logic-2.5 {a missing source fails before compiling} -body {
    simulate prienc_tb {benches/prienc_tb.sv rtl/absent.sv} {mismatches} [file join $folder absent]
} -returnCodes error -match glob -result {*rtl/absent.sv is missing}

test logic-2.6 {an unknown bench name fails} -body {
    bench search [file join $folder search]
} -returnCodes error -result {unknown bench 'search', expected one of: logic reset}

# KNOWN ANSWERS OF THE BENCHES
test logic-3.1 {the encoder passes every vector, run as signoff runs it} -body {
    set env(SIGNOFF_DIR) [file join $folder main]
    exec [info nameofexecutable] [file join $root tcl logic_bench.tcl] logic
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result "mismatches = 0\nvectors = 65536"

# Line 0 is skipped, so every vector with bit 0 and another bit set is wrong.
test logic-3.2 {the planted loop-bound fault gives 32767 mismatches} -body {
    set copy [file join $folder fault]
    file delete -force $copy
    file mkdir [file join $copy rtl]
    file copy [file join $root rtl tcam_prienc.sv] [file join $copy rtl]
    exec patch -s -p1 -d $copy -i [file join $root tests faults prienc_loop_bound.patch]
    simulate prienc_tb [list benches/prienc_tb.sv [file join $copy rtl tcam_prienc.sv]] \
        {mismatches vectors} [file join $copy run]
} -result {mismatches 32767 vectors 65536}

test logic-3.3 {a reset that does not clear gives four mismatches} -body {
    set rtl [edited_rtl no_clear "match_q <= '0;" "match_q <= match;"]
    simulate prienc_tb [list benches/prienc_tb.sv $rtl] {mismatches vectors} \
        [file join $folder no_clear run]
} -result {mismatches 4 vectors 65536}

test logic-3.4 {the encoder leaves no output unknown after reset} -body {
    set env(SIGNOFF_DIR) [file join $folder main]
    exec [info nameofexecutable] [file join $root tcl logic_bench.tcl] reset
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result "unknown_outputs = 0"

# The loop's if reads an X register as false, so ADDR stays 0 and only HIT is unknown.
test logic-3.5 {a reset that does not clear leaves HIT unknown} -body {
    set rtl [edited_rtl no_clear "match_q <= '0;" "match_q <= match;"]
    simulate prienc_reset_tb [list benches/prienc_reset_tb.sv $rtl] {unknown_outputs} \
        [file join $folder no_clear reset]
} -result {unknown_outputs 1}

test logic-3.6 {a reset that holds the registers leaves HIT unknown} -body {
    set rtl [edited_rtl hold "match_q <= '0;" "match_q <= match_q;"]
    simulate prienc_reset_tb [list benches/prienc_reset_tb.sv $rtl] {unknown_outputs} \
        [file join $folder hold reset]
} -result {unknown_outputs 1}

test logic-3.7 {a missing bench name exits with an error} -body {
    exec [info nameofexecutable] [file join $root tcl logic_bench.tcl]
} -returnCodes error -match glob -result {usage: *}

cleanupTests
