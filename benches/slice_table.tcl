# SLICE TABLE
# Preset by .ic, bit 15 leftmost. Column 15 is the farthest from the sense
# circuits.
set slice(entries) {}
lappend slice(entries) xxxx1001xxxx0101   ;# 0  hits 0 1 2
lappend slice(entries) 0110100111000100   ;# 1  one-bit miss on column 0
lappend slice(entries) 1001xxxxxxxxxxxx   ;# 2  prefix, hits 3
lappend slice(entries) 01101001xxxxxxxx   ;# 3  light one-bit miss on column 15 in search 1
lappend slice(entries) 011010011100010n   ;# 4  disabled
lappend slice(entries) 1xxxxxxxxxxxxxxx   ;# 5  hits 1 3
lappend slice(entries) 0110100111000x0x   ;# 6  hits 0 2
lappend slice(entries) 1110100111000101   ;# 7  line M, exact key 1
lappend slice(entries) 0110100111000101   ;# 8  line W, exact key 0
lappend slice(entries) 0001011000111010   ;# 9  one-bit miss on column 15 in search 3
lappend slice(entries) x110100111000101   ;# 10 hits 0 1 2
lappend slice(entries) 10x10110001110x0   ;# 11 hits 3
lappend slice(entries) 0110100111000110   ;# 12 two-bit miss
lappend slice(entries) xxxxxxxxxxxx0101   ;# 13 hits 0 1 2
lappend slice(entries) xxxxxxxxxxxxxxxx   ;# 14 default, hits every key
lappend slice(entries) 1001011000111010   ;# 15 line F, exact key 3

# Key 1 differs from key 0 on column 15 alone and key 3 is the complement of
# key 0. Searches 4 to 7 repeat keys 0 and 1 at the two ends of the clock's
# duty range, so that line W's MATCH falls at 45% and at 55% as in search 1.
set slice(keys) {
    0110100111000101
    1110100111000101
    0110100111000101
    1001011000111010
    0110100111000101
    1110100111000101
    0110100111000101
    1110100111000101
}
set slice(duties) {0.5 0.5 0.5 0.5 0.45 0.45 0.55 0.55}   ;# high share of each period
set slice(held_key) 3   ;# search whose key is held before edge 0

# Searches in which line W's MATCH falls after a match in the search before
set slice(timed) {1 5 7}

# LINE ROLES
set slice(line_m) 7   ;# heaviest matched line of search 1
set slice(line_w) 8   ;# one-bit miss of search 1 beside line M
set slice(line_f) 15  ;# 16-bit miss in search 0, match in search 3

# TIMING (seconds)
set slice(first_edge)     40e-9
set slice(clock_period)   5e-9
set slice(key_delay)      0.3e-9
set slice(edge_ramp)      100e-12
set slice(source_ohms)    200
set slice(time_step)      100e-12

# Setup of sky130_fd_sc_hd__dfxtp_1 from D to the rising CLK edge. We take
# 0.36 ns, the ss_100C_1v60 fall_constraint interpolated at 0.01 ns of CLK and
# 0.25 ns of D transition. That is the largest setup_rising there or in
# tt_025C_1v80 for a D transition up to 0.25 ns, over three times what MATCH
# shows at tt. The tables' own largest entry, 1.97 ns, is for a 5 ns D edge.
set slice(capture_setup)  0.36e-9

set slice(decision_delay) 4e-9    ;# predict margin bench, after each falling clock edge

# The clock rises once more 5 ns after the last edge to capture the last
# search. The run goes on to 7 ns because the predict margin bench reads the
# last search 4 ns after its falling edge.
set slice(stop_after)     7e-9
