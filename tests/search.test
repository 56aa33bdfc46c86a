package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl stim.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] search-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set table [stim::search_table]
set entries [dict get $table entries]
set keys [dict get $table keys]

# REFERENCE SEARCH

test tcam-1 {ternary codes} -body {
    lmap symbol {1 0 x n} {tcam::code $symbol}
} -result {{1 0} {0 1} {0 0} {1 1}}

test tcam-2 {complement inverts both planes} -body {
    list [tcam::complement 10xn] [tcam::symbol 0 0] [tcam::symbol 1 1]
} -result {01nx x n}

test tcam-3 {planes are indexed by column, bit 0 last} -body {
    tcam::planes 100x
} -result {{0 0 0 1} {0 1 1 0}}

test tcam-4 {mismatch rule} -body {
    list [tcam::mismatches 1x0n 1010] [tcam::mismatches 1x0n 1000] \
        [tcam::mismatches 1x0x 1100] [tcam::mismatches 0000 1111]
} -result {2 1 0 4}

test tcam-5 {lowest matching entry wins in either order} -body {
    list [tcam::search {1xxx 10xx xxxx} 1000] [tcam::search {10xx 1xxx xxxx} 1000] \
        [tcam::search {1xxx 10xx xxxx} 0111] [tcam::search {1xxx 10xx} 0111]
} -result {{1 0} {1 0} {1 2} {0 -1}}

test tcam-6 {disabled entry never matches} -body {
    list [tcam::search {n000 0000} 0000] [tcam::search {n000 0000} 1000]
} -result {{1 1} {0 -1}}

test tcam-7 {garbled key} -body {
    tcam::search $entries 01201
} -returnCodes error -match glob -result {bad key*}

test tcam-8 {garbled entry} -body {
    tcam::mismatches 10z1 1011
} -returnCodes error -match glob -result {bad entry*}

# TABLE PROPERTIES

proc results {entries keys} {
    lmap key $keys {tcam::search $entries $key}
}

proc matching {entries key} {
    set lines {}
    set r 0
    foreach pattern $entries {
        if {[tcam::matches $pattern $key]} {
            lappend lines $r
        }
        incr r
    }
    return $lines
}

# Stored bits whose replacement by every other value leaves all 16 results alone
proc idle_bits {entries keys} {
    set base [results $entries $keys]
    set idle {}
    for {set r 0} {$r < [llength $entries]} {incr r} {
        set pattern [lindex $entries $r]
        for {set column 0} {$column < 16} {incr column} {
            set stored [tcam::bit $pattern $column]
            set decides 0
            foreach value {0 1 x n} {
                if {$value eq $stored} {
                    continue
                }
                set changed [string replace $pattern end-$column end-$column $value]
                if {[results [lreplace $entries $r $r $changed] $keys] ne $base} {
                    set decides 1
                    break
                }
            }
            if {!$decides} {
                lappend idle $r.$column
            }
        }
    }
    return $idle
}

test table-1 {16 distinct keys and 16 entries} -body {
    list [llength $entries] [llength [lsort -unique $keys]]
} -result {16 16}

test table-2 {exactly one disabled entry, with one never bit} -body {
    set disabled [lsearch -all -glob $entries *n*]
    list $disabled [regexp -all n [lindex $entries $disabled]]
} -result {5 1}

test table-3 {wildcard entries} -body {
    llength [lsearch -all -glob $entries *x*]
} -result 12

test table-4 {15 hits, one miss, every enabled entry answers one key} -body {
    set addresses {}
    set misses 0
    foreach result [results $entries $keys] {
        lassign $result hit address
        if {$hit} {
            lappend addresses $address
        } else {
            incr misses
        }
    }
    list $misses [lsort -integer $addresses]
} -result {1 {0 1 2 3 4 6 7 8 9 10 11 12 13 14 15}}

test table-5 {hits where a lower wildcard entry wins over a higher match} -body {
    set found {}
    set k 0
    foreach key $keys {
        set lines [matching $entries $key]
        if {[llength $lines] >= 2 && [string first x [lindex $entries [lindex $lines 0]]] >= 0} {
            lappend found $k
        }
        incr k
    }
    set found
} -result {0 3 4 5 6 7 8 10 11}

# A disabled entry can only be decided by its never bit, so the other 15 bits
# of entry 5 are the expected exceptions.
test table-6 {every stored bit decides at least one key} -body {
    set expected {}
    for {set column 0} {$column < 16} {incr column} {
        if {[tcam::bit [lindex $entries 5] $column] ne "n"} {
            lappend expected 5.$column
        }
    }
    expr {[idle_bits $entries $keys] eq $expected}
} -result 1

test table-7 {the brute-force check finds an idle bit} -body {
    # entry 12 loses its only key if entry 3 widens to cover it
    set wide [lreplace $entries 3 3 0110xxxxxxxxxxxx]
    expr {[llength [idle_bits $wide $keys]] > 15}
} -result 1

# Each step takes one line from a miss to a match and another from a match to
# a one-bit miss. Nothing can match the miss key, so the step into it can only
# show the second.
test table-8 {consecutive keys move lines both ways} -body {
    set steps {}
    for {set k 0} {$k < 15} {incr k} {
        set up 0
        set down 0
        foreach pattern $entries {
            set before [tcam::mismatches $pattern [lindex $keys $k]]
            set after [tcam::mismatches $pattern [lindex $keys $k+1]]
            if {$before > 0 && $after == 0} {
                set up 1
            }
            if {$before == 0 && $after == 1} {
                set down 1
            }
        }
        lappend steps "$up$down"
    }
    set steps
} -result {11 11 11 11 11 11 11 11 11 11 11 11 11 11 01}

test table-10 {keys toggle at least 8 search lines a search, from the all-zero key} -body {
    set count 0
    set previous 0000000000000000
    foreach key $keys {
        incr count [tcam::mismatches $previous $key]
        set previous $key
    }
    list $count [expr {$count >= 8 * 16}]
} -result {138 1}

test toggles-1 {count starts from the key held before the first search} -body {
    list [stim::key_toggles {1111111111111111 0000000000000000} 1111111111111111] \
        [stim::key_toggles {1111111111111111 0000000000000000} 0000000000000000] \
        [stim::key_toggles {1111000011110000 0000111100001111 0000111100001111} 0000000000000000]
} -result {8.0 16.0 8.0}

test toggles-2 {garbled key} -body {
    stim::key_toggles {1111000011110000 00001111000011x1} 0000000000000000
} -returnCodes error -match glob -result {bad key "00001111000011x1"*}

test toggles-3 {no keys} -body {
    stim::key_toggles {} 0000000000000000
} -returnCodes error -result {no keys}

test table-9 {the disabled entry would catch the miss key} -body {
    set enabled [string map {n 1} [lindex $entries 5]]
    list [tcam::search $entries [lindex $keys 15]] \
        [tcam::search [lreplace $entries 5 5 $enabled] [lindex $keys 15]]
} -result {{0 -1} {1 5}}

# SYNTHETIC RUN
# search.dat as the bench writes it, with the encoder registering search k at
# edge k+1 plus latency and the supplies drawing fixed currents. Inside the
# averaging window vvdd draws 1 mA and vvddt 0.25 mA at 1.8 V. Outside it they
# draw 10 mA and 5 mA.

set vdd 1.8
set edges [stim::search_edges $table]

proc pwl_value {points time} {
    lassign $points t0 v0
    foreach {t1 v1} $points {
        if {$time <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Step of a PWL signal to level at time, with a 100 ps ramp
proc step {name time level} {
    upvar 1 signals signals
    set points [dict get $signals $name]
    set last [lindex $points end]
    dict lappend signals $name [expr {$time - 50e-12}] $last [expr {$time + 50e-12}] $level
}

proc search_data {directory args} {
    global table edges vdd
    set options [dict merge {latency 0.2e-9 overrides {} stop {} drop {} missing_edge -1} $args]
    set entries [dict get $table entries]
    set keys [dict get $table keys]
    set stop [expr {[dict get $options stop] ne "" ? [dict get $options stop] : [stim::search_stop $table]}]
    set names {v(clk) v(hit) v(addr0) v(addr1) v(addr2) v(addr3) v(vdd) v(vddt) i(vvdd) i(vvddt)}
    set signals [dict create]
    foreach name $names {
        dict set signals $name {0 0}
    }
    dict set signals v(vdd) [list 0 $vdd]
    dict set signals v(vddt) [list 0 $vdd]

    set k 0
    foreach edge $edges {
        if {$k != [dict get $options missing_edge]} {
            step v(clk) $edge $vdd
            step v(clk) [expr {$edge + 2.5e-9}] 0
        }
        incr k
    }

    set k 0
    foreach key $keys {
        lassign [tcam::search $entries $key] hit address
        if {!$hit} {
            set address 10
        }
        if {[dict exists $options overrides $k]} {
            lassign [dict get $options overrides $k] hit address
        }
        set time [expr {[lindex $edges $k+1] + [dict get $options latency]}]
        step v(hit) $time [expr {$hit * $vdd}]
        for {set bit 0} {$bit < 4} {incr bit} {
            step v(addr$bit) $time [expr {(($address >> $bit) & 1) * $vdd}]
        }
        incr k
    }

    foreach source {i(vvdd) i(vvddt)} outside {-10e-3 -5e-3} inside {-1e-3 -0.25e-3} {
        dict set signals $source [list 0 $outside]
        step $source [expr {[lindex $edges 0] - 1e-9}] $inside
        step $source [expr {[lindex $edges end] + 1e-9}] $outside
    }

    set times {}
    for {set i 0} {$i * 0.5e-9 < $stop} {incr i} {
        lappend times [expr {$i * 0.5e-9}]
    }
    dict for {name points} $signals {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set times [lsort -real -unique [lmap time $times {expr {$time <= $stop ? $time : [continue]}}]]

    set kept [lmap name $names {expr {$name in [dict get $options drop] ? [continue] : $name}}]
    set channel [open [file join $directory search.dat] w]
    puts $channel " time [join $kept { }]"
    foreach time $times {
        set row [format %.9e $time]
        foreach name $kept {
            append row "  " [format %.9e [pwl_value [dict get $signals $name] $time]]
        }
        puts $channel $row
    }
    close $channel
}

# One line per cell, written from the table unless changed by overrides
proc storage_data {directory args} {
    global table vdd
    set options [dict merge {overrides {} swap 0 skip {} extra {}} $args]
    set channel [open [file join $directory storage.dat] w]
    set row 0
    foreach pattern [dict get $table entries] {
        for {set column 0} {$column < 16} {incr column} {
            if {"$row $column" in [dict get $options skip]} {
                continue
            }
            lassign [tcam::code [tcam::bit $pattern $column]] x y
            set qx [expr {$x ? 1.78 : 0.02}]
            set qy [expr {$y ? 1.78 : 0.02}]
            if {[dict exists $options overrides "$row $column"]} {
                lassign [dict get $options overrides "$row $column"] qx qy
            }
            if {[dict get $options swap]} {
                lassign [list $qy $qx] qx qy
            }
            puts $channel "$row $column $qx $qy"
        }
        incr row
    }
    foreach line [dict get $options extra] {
        puts $channel $line
    }
    close $channel
}

# Runs a post script with the run folder and supply set, returning the exit
# status, the standard output and the first line of the standard error
proc run_post {script directory {vdd 1.8}} {
    global root
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    if {$directory ne ""} {
        set ::env(SIGNOFF_DIR) $directory
    }
    if {$vdd ne ""} {
        set ::env(SIGNOFF_VDD) $vdd
    }
    set errors [file join [temporaryDirectory] post_stderr.txt]
    set status [catch {exec [info nameofexecutable] [file join $root tcl $script] 2> $errors} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set channel [open $errors]
    set message [lindex [split [read $channel] "\n"] 0]
    close $channel
    file delete $errors
    if {$status} {
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $status $output $message
}

# Value printed under name, or the whole result when the run failed
proc figure {result name} {
    lassign $result status output message
    if {$status || ![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $result
    }
    return $value
}

# A fresh run folder holds the deck's CPU time file, 130 s
proc fresh {} {
    removeDirectory run
    set directory [makeDirectory run]
    file copy [file join $::root tests cases cpu_known.txt] [file join $directory cpu.txt]
    return $directory
}

# SEARCH POST

test search-post-1 {known answers} -setup {
    set directory [fresh]
    search_data $directory
    storage_data $directory
} -body {
    run_post search_post.tcl $directory
} -result {0 {keys_correct = 16
power_mw = 2.2500
power_timing_mw = 0.4500
bits_correct = 512
key_toggles_avg = 8.625
cpu_s = 130.00} {}}

test search-post-2 {key table names its generator and each key} -setup {
    set directory [fresh]
    search_data $directory
    storage_data $directory
    run_post search_post.tcl $directory
} -body {
    set channel [open [file join $directory search_keys.txt]]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    list [lindex $lines 0] [llength $lines] [lindex $lines 2] [lindex $lines end]
} -result {{# generated by tcl/search_post.tcl} 18 {0    1101110101011110  hit 1      hit 1      ok} {15   1001010111010111  miss       miss       ok}}

test search-post-3 {wrong address bit on one key} -setup {
    set directory [fresh]
    search_data $directory overrides {3 {1 1}}
    storage_data $directory
} -body {
    figure [run_post search_post.tcl $directory] keys_correct
} -result 15

test search-post-4 {hit flag on the miss key} -setup {
    set directory [fresh]
    search_data $directory overrides {15 {1 5}}
    storage_data $directory
} -body {
    figure [run_post search_post.tcl $directory] keys_correct
} -result 15

test search-post-5 {miss flag on a hit key} -setup {
    set directory [fresh]
    search_data $directory overrides {7 {0 14}}
    storage_data $directory
} -body {
    figure [run_post search_post.tcl $directory] keys_correct
} -result 15

test search-post-6 {outputs settled 2.8 ns after the edge are read} -setup {
    set directory [fresh]
    search_data $directory latency 2.8e-9
    storage_data $directory
} -body {
    figure [run_post search_post.tcl $directory] keys_correct
} -result 16

test search-post-7 {outputs one cycle late are read as wrong} -setup {
    set directory [fresh]
    search_data $directory latency 5.2e-9 stop 175e-9
    storage_data $directory
} -body {
    figure [run_post search_post.tcl $directory] keys_correct
} -result 0

test search-post-8 {storage thresholds at 0.8 and 0.2 of vdd} -setup {
    set directory [fresh]
    search_data $directory
    # entry 0 column 0 stores 0 (X low, Y high), column 3 stores 1
    storage_data $directory overrides {{0 0} {0.3 1.5} {0 3} {1.4 0.4} {2 5} {1.78 1.78}}
} -body {
    figure [run_post search_post.tcl $directory] bits_correct
} -result 509

test search-post-9 {swapped X and Y planes} -setup {
    set directory [fresh]
    search_data $directory
    storage_data $directory swap 1
} -body {
    set same 0
    foreach pattern [dict get $table entries] {
        foreach symbol [split $pattern ""] {
            if {$symbol in {x n}} {
                incr same 2
            }
        }
    }
    expr {[figure [run_post search_post.tcl $directory] bits_correct] == $same}
} -result 1

test search-post-10 {garbled supply setting} -setup {
    set directory [fresh]
    search_data $directory
    storage_data $directory
} -body {
    run_post search_post.tcl $directory 1.8V
} -result {1 {} {search_post: bad SIGNOFF_VDD "1.8V"}}

# BROKEN INPUTS

test search-post-11 {missing search.dat} -setup {
    set directory [fresh]
    storage_data $directory
} -body {
    run_post search_post.tcl $directory
} -match glob -result {1 {} {search_post: cannot read */search.dat}}

test search-post-12 {missing storage.dat} -setup {
    set directory [fresh]
    search_data $directory
} -body {
    run_post search_post.tcl $directory
} -match glob -result {1 {} {search_post: cannot read */storage.dat}}

test search-post-13 {missing supply current} -setup {
    set directory [fresh]
    search_data $directory drop i(vvddt)
    storage_data $directory
} -body {
    run_post search_post.tcl $directory
} -match glob -result {1 {} {search_post: *missing vector i(vvddt)}}

test search-post-14 {run cut short} -setup {
    set directory [fresh]
    search_data $directory stop 152e-9
    storage_data $directory
} -body {
    run_post search_post.tcl $directory
} -match glob -result {1 {} {search_post: clock edge 14 not found*}}

test search-post-15 {lost clock edge} -setup {
    set directory [fresh]
    search_data $directory missing_edge 7
    storage_data $directory
} -body {
    run_post search_post.tcl $directory
} -match glob -result {1 {} {search_post: clock edge 7 not found*}}

test search-post-16 {garbled row} -setup {
    set directory [fresh]
    search_data $directory
    storage_data $directory
    set path [file join $directory search.dat]
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [join [lreplace $lines 100 100 [string range [lindex $lines 100] 0 40]] "\n"]
    close $channel
} -body {
    run_post search_post.tcl $directory
} -match glob -result {1 {} {search_post: *line 101: 3 values, expected 11}}

test search-post-17 {storage cell missing} -setup {
    set directory [fresh]
    search_data $directory
    storage_data $directory skip {{15 15}}
} -body {
    run_post search_post.tcl $directory
} -match glob -result {1 {} {search_post: *holds 255 cells, expected 256}}

test search-post-18 {storage line with three fields} -setup {
    set directory [fresh]
    search_data $directory
    storage_data $directory skip {{3 3}} extra {{3 3 1.78}}
} -body {
    run_post search_post.tcl $directory
} -match glob -result {1 {} {search_post: *line 256: expected ROW COL QX QY}}

test search-post-19 {storage cell twice} -setup {
    set directory [fresh]
    search_data $directory
    storage_data $directory extra {{0 0 0.02 1.78}}
} -body {
    run_post search_post.tcl $directory
} -match glob -result {1 {} {search_post: *cell 0 0 appears twice}}

test search-post-20 {storage value not a number} -setup {
    set directory [fresh]
    search_data $directory
    storage_data $directory overrides {{4 4} {nan 0.02}}
} -body {
    run_post search_post.tcl $directory
} -match glob -result {1 {} {search_post: *not a number "nan"}}

test search-post-20a {missing cpu.txt} -setup {
    set directory [fresh]
    search_data $directory
    storage_data $directory
    file delete [file join $directory cpu.txt]
} -body {
    run_post search_post.tcl $directory
} -match glob -result {1 {} {search_post: cannot read */cpu.txt}}

test search-post-21 {run folder not set} -body {
    run_post search_post.tcl ""
} -result {1 {} {search_post: SIGNOFF_DIR is not set}}

test search-post-22 {supply not set} -setup {
    set directory [fresh]
} -body {
    run_post search_post.tcl $directory ""
} -result {1 {} {search_post: SIGNOFF_VDD is not set}}

cleanupTests
file delete -force $scratch
