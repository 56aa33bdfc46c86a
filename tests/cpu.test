package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl run_env.tcl]

proc case_seconds {name} {
    format %.2f [cpu_seconds [file join $::cases $name]]
}

# CPU TIME FROM THE STAT LINE

test cpu-1 {user plus system ticks at 100 a second} -body {
    case_seconds cpu_known.txt
} -result 130.00

test cpu-2 {tick rate and a command name holding spaces and parentheses} -body {
    case_seconds cpu_odd_name.txt
} -result 13.00

test cpu-3 {stat line missing} -body {
    case_seconds cpu_no_stat.txt
} -returnCodes error -match glob -result {*holds 1 lines, expected 2}

test cpu-4 {garbled tick count} -body {
    case_seconds cpu_garbled.txt
} -returnCodes error -match glob -result {*bad tick count "123e5"}

test cpu-5 {garbled tick rate} -body {
    case_seconds cpu_bad_rate.txt
} -returnCodes error -match glob -result {*bad clock tick rate "CLK_TCK"}

test cpu-6 {missing file} -body {
    case_seconds cpu_absent.txt
} -returnCodes error -match glob -result {cannot read *cpu_absent.txt}

test cpu-7 {the stat line of this shell's own process} -constraints unix -body {
    set path [file join [temporaryDirectory] cpu_self.txt]
    set channel [open $path w]
    puts $channel [exec getconf CLK_TCK]
    puts -nonewline $channel [exec cat /proc/[pid]/stat]
    close $channel
    set seconds [cpu_seconds $path]
    file delete $path
    expr {$seconds >= 0 && $seconds < 600}
} -result 1

cleanupTests
