package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl wave.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc close_enough {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9 * max(1.0, abs($e))} {
            return 0
        }
    }
    return 1
}
customMatch approx close_enough

set basic [wave::read [case wave_basic.dat]]

# READING

test wave-read-1 {header names and scale} -body {
    list [dict get $basic scale] [dict get $basic names]
} -result {time {time v(a) v(b) i(vs) v(p) v(q) v(m) v(n)}}

test wave-read-2 {columns are found by name} -body {
    set other [wave::read [case wave_reordered.dat]]
    list [wave::value $other v(a) 2.25] [wave::minimum $other v(n) 0 6] \
        [wave::cross $other v(a) 1.5 rise 0]
} -match approx -result {1.75 0 1.5}

test wave-read-3 {missing vector} -body {
    wave::column $basic v(zz)
} -returnCodes error -match glob -result {*missing vector v(zz)}

test wave-read-4 {missing file} -body {
    wave::read [case wave_absent.dat]
} -returnCodes error -match glob -result {cannot read *}

test wave-read-5 {empty file} -body {
    wave::read [case wave_empty.dat]
} -returnCodes error -match glob -result {*is empty}

test wave-read-6 {header without rows} -body {
    wave::read [case wave_header_only.dat]
} -returnCodes error -match glob -result {*fewer than two rows}

test wave-read-7 {short row} -body {
    wave::read [case wave_short_row.dat]
} -returnCodes error -match glob -result {*line 4: 7 values, expected 8}

test wave-read-8 {garbled number} -body {
    wave::read [case wave_garbled.dat]
} -returnCodes error -match glob -result {*line 5: not a number*}

test wave-read-9 {nan from a failed run} -body {
    wave::read [case wave_nan.dat]
} -returnCodes error -match glob -result {*line 3: not a number*}

test wave-read-10 {scale going backwards} -body {
    wave::read [case wave_backwards.dat]
} -returnCodes error -match glob -result {*line 4: scale goes backwards}

test wave-read-11 {no header line} -body {
    wave::read [case wave_no_header.dat]
} -returnCodes error -match glob -result {*header line is missing}

test wave-read-12 {duplicate vector} -body {
    wave::read [case wave_duplicate.dat]
} -returnCodes error -match glob -result {*v(m) appears twice}

# CROSSINGS

test wave-cross-1 {rising and falling edges differ} -body {
    list [wave::cross $basic v(a) 1.5 rise 0] [wave::cross $basic v(a) 1.5 fall 0]
} -match approx -result {1.5 2.5}

test wave-cross-2 {search starts at the given time} -body {
    list [wave::cross $basic v(a) 1.5 rise 2] [wave::cross $basic v(a) 1.5 fall 4.6] \
        [wave::cross $basic v(a) 1.5 rise 1.2]
} -match approx -result {4.5 5.5 1.5}

test wave-cross-3 {crossing later than the limit} -body {
    wave::cross $basic v(a) 1.5 rise 0 1.4
} -returnCodes error -match glob -result {*does not rise through 1.5*}

test wave-cross-4 {level never reached} -body {
    wave::cross $basic v(a) 5 rise 0
} -returnCodes error -match glob -result {*does not rise*}

test wave-cross-5 {bad direction} -body {
    wave::cross $basic v(a) 1.5 up 0
} -returnCodes error -match glob -result {bad direction*}

test wave-cross-6 {falling search skips the rising edge of the same pulse} -body {
    list [wave::cross $basic v(a) 2.5 rise 0] [wave::cross $basic v(a) 2.5 fall 0]
} -match approx -result {4.833333333333333 5.166666666666667}

# VALUES

test wave-value-1 {linear interpolation} -body {
    list [wave::value $basic v(a) 2.25] [wave::value $basic v(a) 0] [wave::value $basic v(a) 6] \
        [wave::value $basic v(p) 0.5]
} -match approx -result {1.75 0 0 2}

test wave-value-2 {outside the data} -body {
    wave::value $basic v(a) 6.5
} -returnCodes error -match glob -result {*outside*}

test wave-value-3 {before the data} -body {
    wave::value $basic v(a) -1
} -returnCodes error -match glob -result {*outside*}

# EXTREMES

test wave-extreme-1 {larger peak first or second} -body {
    list [wave::maximum $basic v(p) 0 6] [wave::maximum $basic v(q) 0 6]
} -match approx -result {3 3}

test wave-extreme-2 {window excludes the larger peak} -body {
    list [wave::maximum $basic v(p) 2 6] [wave::maximum $basic v(q) 0 2.5]
} -match approx -result {2 2}

test wave-extreme-3 {deeper trough first or second} -body {
    list [wave::minimum $basic v(m) 0 6] [wave::minimum $basic v(n) 0 6] \
        [wave::minimum $basic v(m) 2 6] [wave::minimum $basic v(n) 0 2.5]
} -match approx -result {0 0 1 1}

test wave-extreme-4 {window ends are interpolated} -body {
    list [wave::maximum $basic v(a) 0.5 1.5] [wave::minimum $basic v(a) 0.5 1.5]
} -match approx -result {1.5 0.5}

test wave-extreme-5 {reversed window} -body {
    wave::maximum $basic v(a) 3 2
} -returnCodes error -match glob -result {empty window*}

# INTEGRALS

test wave-integral-1 {product keeps its sign} -body {
    wave::integral $basic {v(b) i(vs)} 1 3
} -match approx -result -2.0

test wave-integral-2 {product of a ramp and a constant} -body {
    wave::integral $basic {v(a) v(b)} 0 2
} -match approx -result 4.0

test wave-integral-3 {single vector over the whole run} -body {
    wave::integral $basic v(a) 0 6
} -match approx -result 7.0

test wave-integral-4 {window ends are interpolated} -body {
    wave::integral $basic v(a) 0.5 1.5
} -match approx -result 1.0

test wave-integral-5 {missing vector} -body {
    wave::integral $basic {v(a) i(vx)} 0 1
} -returnCodes error -match glob -result {*missing vector i(vx)}

cleanupTests
