namespace eval tcam {
    variable codes {1 {1 0} 0 {0 1} x {0 0} n {1 1}}
}

# CODING
# A pattern is a string of 1, 0, x (don't care) and n (never), with bit 0 last.

proc tcam::check_pattern {pattern {width 16}} {
    if {[string length $pattern] != $width || ![regexp {^[01xn]+$} $pattern]} {
        return -code error "bad entry \"$pattern\": need $width characters of 0, 1, x, n"
    }
}

proc tcam::check_key {key {width 16}} {
    if {[string length $key] != $width || ![regexp {^[01]+$} $key]} {
        return -code error "bad key \"$key\": need $width characters of 0 and 1"
    }
}

proc tcam::bit {pattern column} {
    string index $pattern end-$column
}

proc tcam::code {symbol} {
    variable codes
    if {![dict exists $codes $symbol]} {
        return -code error "bad ternary symbol \"$symbol\""
    }
    dict get $codes $symbol
}

proc tcam::symbol {x y} {
    variable codes
    dict for {symbol pair} $codes {
        if {$pair eq [list $x $y]} {
            return $symbol
        }
    }
    return -code error "bad X/Y pair $x $y"
}

# Invert both planes, so 1 and 0 swap and x and n swap
proc tcam::complement {pattern} {
    check_pattern $pattern [string length $pattern]
    string map {1 0 0 1 x n n x} $pattern
}

# X and Y planes as lists indexed by column
proc tcam::planes {pattern} {
    set width [string length $pattern]
    check_pattern $pattern $width
    set xs {}
    set ys {}
    for {set column 0} {$column < $width} {incr column} {
        lassign [code [bit $pattern $column]] x y
        lappend xs $x
        lappend ys $y
    }
    list $xs $ys
}

# SEARCH

proc tcam::mismatches {pattern key} {
    set width [string length $key]
    check_key $key $width
    check_pattern $pattern $width
    set count 0
    foreach stored [split $pattern ""] k [split $key ""] {
        lassign [code $stored] x y
        if {($x && !$k) || ($y && $k)} {
            incr count
        }
    }
    return $count
}

proc tcam::matches {pattern key} {
    expr {[mismatches $pattern $key] == 0}
}

# Returns {hit address}, with address -1 on a miss
proc tcam::search {entries key} {
    set address 0
    foreach pattern $entries {
        if {[matches $pattern $key]} {
            return [list 1 $address]
        }
        incr address
    }
    list 0 -1
}

proc tcam::disabled {pattern} {
    expr {[string first n $pattern] >= 0}
}
