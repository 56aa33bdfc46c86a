# SEARCH TABLE
# Bit 15 leftmost. Every enabled entry is the lowest match of exactly one key.
set search(entries) {}
lappend search(entries) 0110111110101000   ;# 0  exact
lappend search(entries) 1x0111x1x10111x0   ;# 1  four wildcards
lappend search(entries) 100010001011xxxx   ;# 2  prefix /12
lappend search(entries) 0110101011011000   ;# 3  exact
lappend search(entries) xx0x10101xx100x0   ;# 4  six wildcards
lappend search(entries) 100nx1011x0101x1   ;# 5  disabled
lappend search(entries) 10101000xxxxxxxx   ;# 6  prefix /8
lappend search(entries) 0110101011001000   ;# 7  exact, entry 3 with bit 4 low
lappend search(entries) 11111111001x100x   ;# 8  two wildcards
lappend search(entries) 1000100111xxxxxx   ;# 9  prefix /10
lappend search(entries) 0110111110111000   ;# 10 exact, entry 0 with bit 4 high
lappend search(entries) 010x10x11x000101   ;# 11 three wildcards
lappend search(entries) 011010xxxxxxxxxx   ;# 12 prefix /6
lappend search(entries) x1x010x0000110xx   ;# 13 five wildcards
lappend search(entries) xxxx1xxxxxx0xxxx   ;# 14 wide rule, bit 4 low
lappend search(entries) xxxx1xxxxxx1xxxx   ;# 15 wide rule, bit 4 high

# Even keys fall under entry 15 and odd keys under entry 14, so each step
# takes one of the two wide rules from a match to a one-bit miss on bit 4 and
# the other back. The miss key comes last because nothing can match it. Keys
# 1 and 2, and 13 and 14, differ on bit 4 alone. The rest are ordered so that
# the search lines toggle 8.6 bits a search on average, counted from the
# all-zero key held before edge 0.
set search(keys) {}
lappend search(keys) 1101110101011110   ;# 0  hit 1 over 15
lappend search(keys) 0110111110101000   ;# 1  hit 0 over 14
lappend search(keys) 0110111110111000   ;# 2  hit 10, entry 0 misses on bit 4
lappend search(keys) 1000100111001010   ;# 3  hit 9 over 14
lappend search(keys) 0100101000011011   ;# 4  hit 13 over 15
lappend search(keys) 1010100001101100   ;# 5  hit 6 over 14
lappend search(keys) 0110101111010000   ;# 6  hit 12 over 15
lappend search(keys) 1111111100101001   ;# 7  hit 8 over 14
lappend search(keys) 1101101011110000   ;# 8  hit 4 over 15
lappend search(keys) 0100110100000000   ;# 9  hit 14
lappend search(keys) 1000100010111010   ;# 10 hit 2 over 15
lappend search(keys) 0101100111000101   ;# 11 hit 11 over 14
lappend search(keys) 1010110000011010   ;# 12 hit 15
lappend search(keys) 0110101011001000   ;# 13 hit 7 over 12 and 14
lappend search(keys) 0110101011011000   ;# 14 hit 3 over 12 and 15, entry 7 misses on bit 4
lappend search(keys) 1001010111010111   ;# 15 miss, entry 5 would hit if enabled

# TIMING (seconds)
set search(supply_ramp)  2e-9
set search(write_start)  4e-9
set search(write_slot)   2.5e-9
set search(wordline_on)  0.5e-9    ;# after the slot starts
set search(wordline_off) 2.0e-9
set search(clock_gap)    1e-9      ;# last slot end to edge 0
set search(clock_period) 5e-9
set search(clock_edges)  17
set search(key_delay)    0.3e-9
set search(reset_lead)   1e-9      ;# encoder reset released before edge 0
set search(stop_after)   3.5e-9
set search(read_delay)   3.0e-9    ;# search k is read after edge k+1
set search(edge_ramp)    100e-12
set search(source_ohms)  200
set search(time_step)    100e-12
