set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_random.tcl]

# One scale of the long random-table run, or the table of all of them. The
# offset's mean and sigma are in volts.
#   tclsh tcl/model_long.tcl run COMPILED PARAMS OUT SEARCHES SCALE ?OFFSET_MEAN OFFSET_SIGMA?
#   tclsh tcl/model_long.tcl table DIRECTORY SCALE...
proc main {arguments} {
    set usage "usage: tclsh tcl/model_long.tcl run COMPILED PARAMS OUT SEARCHES SCALE ?OFFSET_MEAN OFFSET_SIGMA? | table DIRECTORY SCALE..."
    switch -- [lindex $arguments 0] {
        run {
            if {[llength $arguments] ni {6 8}} {
                return -code error $usage
            }
            lassign $arguments - compiled params out searches scale offset_mean offset_sigma
            if {$offset_mean eq ""} {
                set offset_mean 0.0
            }
            set start [clock seconds]
            set counts [model_random::run $compiled $params $out.part $out.log $searches $scale \
                            $offset_mean $offset_sigma]
            file rename -force $out.part $out
            puts "offset scale $scale: [dict get $counts searches] searches, missed_hits [dict get $counts missed_hits], false_hits [dict get $counts false_hits], [expr {[clock seconds] - $start}] s"
        }
        table {
            if {[llength $arguments] < 3} {
                return -code error $usage
            }
            set directory [lindex $arguments 1]
            puts "| Offset scale | Searches | Hits | Missed hits | False hits | Matched lines read as miss | Missing lines read as match |"
            puts "| --- | --- | --- | --- | --- | --- | --- |"
            foreach scale [lrange $arguments 2 end] {
                set counts [model_random::read_counts [file join $directory scale_$scale.txt]]
                puts "| $scale | [join [lmap name $model_random::counts {dict get $counts $name}] { | }] |"
            }
        }
        default {
            return -code error $usage
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "model_long: $message"
    exit 1
}
