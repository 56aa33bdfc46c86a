source [file join [file dirname [info script]] offset.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}
set path [file join $env(SIGNOFF_DIR) offset_decisions.txt]
if {[catch {offset::threshold [offset::read_decisions $path]} result]} {
    puts stderr "offset: $result"
    exit 1
}
puts [format "offset_mv = %.3f" [expr {$result * 1e3}]]
