# RUNNING NGSPICE

# Writes a deck from a file under benches/ with the run's own paths and values
proc render {name output substitutions} {
    global root
    set path [file join $root benches $name]
    set text [read_text $path]
    set map [list {$SIGNOFF_HEADER} [setting SIGNOFF_HEADER] \
                 {$SIGNOFF_NETLIST} [setting SIGNOFF_NETLIST] {$ROOT} $root]
    lappend map {*}$substitutions
    set channel [open $output w]
    puts -nonewline $channel [string map $map $text]
    close $channel
}

# A run fails on a non-zero exit, on any line of its log that names an
# error, or on a missing output file
proc ngspice {deck log outputs} {
    ngspice_finish [ngspice_start $deck $log] $deck $log $outputs
}

# The pipe is opened for writing because the output goes to the log. ngspice
# reads nothing from it
proc ngspice_start {deck log} {
    open "|ngspice -b $deck >& $log" w
}

# Closing the pipe waits for ngspice and raises its exit status
proc ngspice_finish {channel deck log outputs} {
    if {[catch {close $channel} message]} {
        return -code error "ngspice $deck failed, see $log: $message"
    }
    set text [read_text $log]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {error} $line]} {
            return -code error "ngspice $deck: $line"
        }
    }
    foreach output $outputs {
        if {![file exists $output] || [file size $output] == 0} {
            return -code error "ngspice $deck wrote no $output"
        }
    }
}

proc spice_init {directory} {
    global root
    set channel [open [file join $directory .spiceinit] w]
    puts $channel [join [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" \
                             "set numdgt=10" "set ngbehavior=hsa" \
                             "setcs sourcepath = ( \$sourcepath '$root' )"] "\n"]
    close $channel
}

# The encoder wrapper names the compiled encoder through $ROOT, which ngspice
# does not expand in a model line and lowers in case, so the copy in the run
# folder takes a relative path
proc encoder_wrapper {directory} {
    global root
    set compiled [file join $root build rtl tcam_prienc.vvp]
    if {![file readable $compiled]} {
        return -code error "$compiled is missing (make rtl)"
    }
    set relative [Relative $directory $root]
    set text [read_text [file join $root spice tcam_prienc_cosim.spice]]
    if {[string first {$ROOT/build/rtl/tcam_prienc.vvp} $text] < 0} {
        return -code error "spice/tcam_prienc_cosim.spice does not name \$ROOT/build/rtl/tcam_prienc.vvp"
    }
    set channel [open [file join $directory prienc_cosim.spice] w]
    puts -nonewline $channel [string map [list {$ROOT} $relative] $text]
    close $channel
}

proc Relative {from to} {
    set from [file split [file normalize $from]]
    set to [file split [file normalize $to]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to]
           && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    lappend parts {*}[lrange $to $common end]
    if {[llength $parts] == 0} {
        return .
    }
    file join {*}$parts
}
