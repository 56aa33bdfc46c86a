# Each file runs in its own tclsh, so one that dies counts as a failure
# instead of ending the whole run.
set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach path [lsort [glob -nocomplain -directory $directory *.test]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
             $output -> total ok skipped bad]} {
        incr passed $ok
        incr failed $bad
        if {$status && $bad == 0} {
            puts "$name: exited with an error"
            incr failed
        }
    } else {
        puts "$name: no summary, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
