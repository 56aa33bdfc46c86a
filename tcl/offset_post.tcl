source [file join [file dirname [info script]] offset.tcl]
source [file join [file dirname [info script]] run_env.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}
set path [file join $env(SIGNOFF_DIR) offset_decisions.txt]
if {[catch {offset::threshold [offset::read_decisions $path]} result]} {
    puts stderr "offset: $result"
    exit 1
}
if {[catch {cpu_seconds [file join $env(SIGNOFF_DIR) cpu.txt]} cpu]} {
    puts stderr "offset: $cpu"
    exit 1
}
puts [format "offset_mv = %.3f" [expr {$result * 1e3}]]
puts [format "cpu_s = %.2f" $cpu]
