# COMPLEMENTING KEYS
# The search table with every key the complement of the one before, so all
# 16 search-line pairs switch in every search. No key of this table has a
# complement that hits as well, so a hit of entry 12 alternates with a miss.
source [file join [file dirname [info script]] search_table.tcl]

set search(keys) {}
for {set k 0} {$k < 8} {incr k} {
    lappend search(keys) 0110101000101000   ;# hit 12
    lappend search(keys) 1001010111010111   ;# miss
}
