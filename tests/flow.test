package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root flow run.tcl]

proc case {name} {
    file join $::cases $name
}

# ROUTER MARKERS

test flow-1 {three markers on three layers} -body {
    route_drc_markers [case flow_drc_three.rpt]
} -result 3

test flow-2 {an empty report is a clean route} -body {
    route_drc_markers [case flow_drc_clean.rpt]
} -result 0

test flow-3 {missing report} -body {
    route_drc_markers [case flow_drc_absent.rpt]
} -returnCodes error -match glob -result {cannot read *flow_drc_absent.rpt}

test flow-4 {report cut after a srcs line} -body {
    route_drc_markers [case flow_drc_no_bbox.rpt]
} -returnCodes error -match glob -result {*last marker has no bbox line}

test flow-5 {router message in place of markers} -body {
    route_drc_markers [case flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*:1: unexpected line "\[ERROR DRT-0001\]*}

# ANTENNAS

test flow-6 {two nets, pin count ignored} -body {
    antenna_nets [case flow_antennas_two.txt]
} -result 2

test flow-7 {returned count against ANT-0002} -body {
    antenna_nets [case flow_antennas_disagree.txt]
} -returnCodes error -match glob -result {*check_antennas returned 0, ANT-0002 says 2}

test flow-8 {session that never counted} -body {
    antenna_nets [case flow_antennas_no_count.txt]
} -returnCodes error -match glob -result {*holds 0 lines of antenna_nets, expected 1}

test flow-9 {markers and antenna nets add up} -body {
    violation_count [case flow_drc_three.rpt] [case flow_antennas_two.txt]
} -result 5

test flow-10 {clean route and clean antennas} -body {
    violation_count [case flow_drc_clean.rpt] [case flow_antennas_clean.txt]
} -result 0

test flow-11 {violations fail when the antenna log is missing} -body {
    violation_count [case flow_drc_clean.rpt] [case flow_antennas_absent.txt]
} -returnCodes error -match glob -result {cannot read *flow_antennas_absent.txt}

# SLACK LINES

test flow-12 {setup and hold of one corner} -body {
    list [slack_line [case flow_timing_slow.txt] setup_slack_ns] \
        [slack_line [case flow_timing_slow.txt] hold_slack_ns]
} -result {1.0210 1.0286}

test flow-13 {negative slack keeps its sign} -body {
    slack_line [case flow_timing_negative.txt] setup_slack_ns
} -result -0.1234

test flow-14 {missing hold line} -body {
    slack_line [case flow_timing_no_hold.txt] hold_slack_ns
} -returnCodes error -match glob -result {*holds 0 lines of hold_slack_ns, expected 1}

test flow-15 {unit glued to the value} -body {
    slack_line [case flow_timing_garbled.txt] setup_slack_ns
} -returnCodes error -match glob -result {*bad value of setup_slack_ns "1.02ns"}

test flow-16 {not a number} -body {
    slack_line [case flow_timing_nan.txt] hold_slack_ns
} -returnCodes error -match glob -result {*bad value of hold_slack_ns "nan"}

test flow-17 {no path timed} -body {
    slack_line [case flow_timing_unconstrained.txt] setup_slack_ns
} -returnCodes error -match glob -result {*so no path was timed}

test flow-18 {one figure printed twice} -body {
    slack_line [case flow_timing_twice.txt] setup_slack_ns
} -returnCodes error -match glob -result {*holds 2 lines of setup_slack_ns, expected 1}

test flow-19 {missing log} -body {
    slack_line [case flow_timing_absent.txt] setup_slack_ns
} -returnCodes error -match glob -result {cannot read *flow_timing_absent.txt}

# WORST OF THE CORNERS

test flow-20 {setup worst at slow, in either order} -body {
    list [worst_slack setup [list [case flow_timing_slow.txt] [case flow_timing_fast.txt]]] \
        [worst_slack setup [list [case flow_timing_fast.txt] [case flow_timing_slow.txt]]]
} -result {1.0210 1.0210}

test flow-21 {hold worst at fast, in either order} -body {
    list [worst_slack hold [list [case flow_timing_slow.txt] [case flow_timing_fast.txt]]] \
        [worst_slack hold [list [case flow_timing_fast.txt] [case flow_timing_slow.txt]]]
} -result {0.9889 0.9889}

test flow-22 {a negative corner wins} -body {
    worst_slack setup [list [case flow_timing_fast.txt] [case flow_timing_negative.txt]]
} -result -0.1234

test flow-23 {one corner log missing its figure} -body {
    worst_slack hold [list [case flow_timing_slow.txt] [case flow_timing_no_hold.txt]]
} -returnCodes error -match glob -result {*holds 0 lines of hold_slack_ns, expected 1}

# MATCH ACTIVITY

test flow-24 {toggles per period and duty of each bit, the last search wrapping to the first} -body {
    lmap item [match_activity {1x x1} {10 10 01}] {
        lassign $item bit transitions duty
        format "%d %.4f %.4f" $bit $transitions $duty
    }
} -result {{0 0.6667 0.6667} {1 0.6667 0.3333}}

test flow-25 {a key held for every search gives no toggles} -body {
    lmap item [match_activity {1x x1 00} {11 11 11 11}] {
        lassign $item bit transitions duty
        format "%d %.2f %.2f" $bit $transitions $duty
    }
} -result {{0 0.00 1.00} {1 0.00 1.00} {2 0.00 0.00}}

test flow-26 {one key is no sequence} -body {
    match_activity {1x x1} {10}
} -returnCodes error -result {need at least two keys, got 1}

test flow-27 {activity commands name each MATCH bit and hold the reset} -body {
    split [string trim [activity_script {{0 0.5 0.25} {3 0.125 1}}]] \n
} -result {{set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1 -clock clk} {set_power_activity -input_ports [get_ports {match[0]}] -activity 0.500000 -duty 0.250000 -clock clk} {set_power_activity -input_ports [get_ports {match[3]}] -activity 0.125000 -duty 1.000000 -clock clk}}

# ENCODER POWER

test flow-28 {power in mW agreeing with the Total line} -body {
    encoder_power [case flow_power_known.txt]
} -result 0.2932

test flow-29 {figure printed in W units disagrees with the Total line} -body {
    encoder_power [case flow_power_watts.txt]
} -returnCodes error -match glob -result {*encoder_power_mw 293.2000 against a Total of 2.93e-04 W}

test flow-30 {report without its Total line} -body {
    encoder_power [case flow_power_no_total.txt]
} -returnCodes error -match glob -result {*holds 0 Total lines, expected 1}

test flow-31 {session that never printed the figure} -body {
    encoder_power [case flow_power_no_figure.txt]
} -returnCodes error -match glob -result {*holds 0 lines of encoder_power_mw, expected 1}

test flow-32 {Total that is not a number} -body {
    encoder_power [case flow_power_garbled.txt]
} -returnCodes error -match glob -result {*bad Total "-nan"}

test flow-33 {missing session log} -body {
    encoder_power [case flow_power_absent.txt]
} -returnCodes error -match glob -result {cannot read *flow_power_absent.txt}

# IP POWER

test flow-34 {macro and encoder add up} -body {
    format %.4f [ip_power [case flow_search_post.txt] 0.2932]
} -result 2.7444

test flow-35 {a search run that drew nothing} -body {
    ip_power [case flow_search_post_zero.txt] 0.2932
} -returnCodes error -match glob -result {*macro power 0.0000 is not positive}

test flow-36 {search run without a post log} -body {
    ip_power [case flow_search_absent.txt] 0.2932
} -returnCodes error -match glob -result {cannot read *flow_search_absent.txt}

# MACRO SEARCH DECK

test flow-37 {the search bench's deck with the run's models and cells} -setup {
    set directory [makeDirectory flow_search_deck]
    set env(SIGNOFF_HEADER) /run/header.spice
    set env(SIGNOFF_NETLIST) /run/cells.spice
} -body {
    write_search_deck $directory
    set lines [split [read_text [file join $directory search.sp]] \n]
    list [string match {*search bench*} [lindex $lines 0]] [lrange $lines 1 2] \
        [lsearch -inline [lrange $lines 3 end] {*prienc_cosim*}] \
        [string first {$ROOT} [join $lines \n]] \
        [file exists [file join $directory prienc_cosim.spice]] \
        [file exists [file join $directory .spiceinit]]
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
    removeDirectory flow_search_deck
} -result {1 {{.include /run/header.spice} {.include /run/cells.spice}} {.include prienc_cosim.spice} -1 1 1}

test flow-38 {no models for the search deck} -setup {
    set directory [makeDirectory flow_search_deck]
    unset -nocomplain env(SIGNOFF_HEADER)
} -body {
    write_search_deck $directory
} -cleanup {
    removeDirectory flow_search_deck
} -returnCodes error -result {SIGNOFF_HEADER is not set}

cleanupTests
