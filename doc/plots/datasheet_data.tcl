# Writes the data files of the datasheet's plots from one signoff run:
# tclsh doc/plots/datasheet_data.tcl build/signoff/daematchsense OUTDIR

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# CORNER FIGURES
# values.csv holds one row a figure and place, with the place quoted when it has a comma.
proc corner_table {values} {
    set figures [dict create]
    foreach line [lrange [read_lines $values] 1 end] {
        if {![regexp {^(\w+),("[^"]*"|[^,]*),([^,]+),} $line -> row where value]} {
            error "$values: unread line '$line'"
        }
        dict set figures $row [string trim $where \"] $value
    }
    set lines {"# corner eval_0C_ns eval_100C_ns margin_mV miss_peak_V"}
    set index 0
    foreach corner {tt ss_cold ff_hot sf_hot fs_hot} {
        set row [list $index $corner]
        foreach {name where} [list eval_delay "$corner temp=0" eval_delay "$corner temp=100" \
                                  sense_margin $corner miss_peak $corner] {
            if {![dict exists $figures $name $where]} {
                error "$values: no $name at $where"
            }
            lappend row [dict get $figures $name $where]
        }
        lappend lines [join $row " "]
        incr index
    }
    return $lines
}

# OFFSET SAMPLES
proc offsets {folder} {
    set lines {}
    foreach path [lsort -dictionary [glob -nocomplain -directory $folder tt_sample_*/post.log]] {
        set found 0
        foreach line [read_lines $path] {
            if {[regexp {^offset_mv = (\S+)$} $line -> value]} {
                lappend lines $value
                incr found
            }
        }
        if {$found != 1} {
            error "$path: $found offset lines"
        }
    }
    if {[llength $lines] == 0} {
        error "$folder: no offset samples"
    }
    return $lines
}

lassign $argv run out
file mkdir $out
write_lines [file join $out corners.dat] [corner_table [file join $run spec values.csv]]
write_lines [file join $out offsets.dat] [offsets [file join $run spec offset]]
