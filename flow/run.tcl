set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
source [file join $root tcl stim.tcl]
source [file join $root tcl run_env.tcl]
source [file join $root tcl spice_run.tcl]

# READERS

# Each marker of the detailed router is a "violation type" line, a "srcs" line
# and a "bbox" line. An empty report is a clean route.
proc route_drc_markers {path} {
    set markers 0
    set open_marker 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            if {$open_marker} {
                error "$path:$number: marker without a bbox line"
            }
            incr markers
            set open_marker 1
        } elseif {[regexp {^srcs:} $line]} {
            if {!$open_marker} {
                error "$path:$number: srcs line outside a marker"
            }
        } elseif {[regexp {^bbox = \(.+\) - \(.+\) on Layer \S+$} $line]} {
            if {!$open_marker} {
                error "$path:$number: bbox line outside a marker"
            }
            set open_marker 0
        } else {
            error "$path:$number: unexpected line \"$line\""
        }
    }
    if {$open_marker} {
        error "$path: last marker has no bbox line"
    }
    return $markers
}

# One "NAME = number" line, exactly once in the file.
proc figure_line {path name} {
    set found [regexp -all -inline -line -- "^$name = (\\S+)\\s*\$" [read_text $path]]
    set count [expr {[llength $found] / 2}]
    if {$count != 1} {
        error "$path holds $count lines of $name, expected 1"
    }
    set value [lindex $found 1]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        error "$path: bad value of $name \"$value\""
    }
    return $value
}

# Slack in ns. Anything beyond 1 us means that no path was timed.
proc slack_line {path name} {
    set value [figure_line $path $name]
    if {abs($value) > 1000.0} {
        error "$path: $name is $value, so no path was timed"
    }
    return $value
}

# Nets that break the antenna rule, from the returned count, which must agree
# with OpenROAD's own ANT-0002 message.
proc antenna_nets {path} {
    set count [figure_line $path antenna_nets]
    if {![string is integer -strict $count] || $count < 0} {
        error "$path: bad antenna count \"$count\""
    }
    set messages [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations} [read_text $path]]
    if {[llength $messages] != 2} {
        error "$path holds [expr {[llength $messages] / 2}] ANT-0002 messages, expected 1"
    }
    if {[lindex $messages 1] != $count} {
        error "$path: check_antennas returned $count, ANT-0002 says [lindex $messages 1]"
    }
    return $count
}

proc violation_count {drc_report antenna_log} {
    expr {[route_drc_markers $drc_report] + [antenna_nets $antenna_log]}
}

# The worst slack of one check over the corners' session logs
proc worst_slack {check logs} {
    if {[llength $logs] == 0} {
        error "no corner to compare"
    }
    set values {}
    foreach log $logs {
        lappend values [slack_line $log ${check}_slack_ns]
    }
    return [tcl::mathfunc::min {*}$values]
}

# ACTIVITY

# Transitions per clock period and duty of each MATCH bit when the search
# table's keys repeat in order, one search a period. The last search wraps
# round to the first, as in a steady stream of the same keys.
proc match_activity {entries keys} {
    set count [llength $keys]
    if {$count < 2} {
        error "need at least two keys, got $count"
    }
    set vectors {}
    foreach key $keys {
        lappend vectors [lmap pattern $entries {tcam::matches $pattern $key}]
    }
    set activity {}
    for {set bit 0} {$bit < [llength $entries]} {incr bit} {
        set toggles 0
        set ones 0
        for {set search 0} {$search < $count} {incr search} {
            set now [lindex $vectors $search $bit]
            set before [lindex $vectors [expr {($search + $count - 1) % $count}] $bit]
            incr ones $now
            incr toggles [expr {$now != $before}]
        }
        lappend activity [list $bit [expr {double($toggles) / $count}] \
                              [expr {double($ones) / $count}]]
    }
    return $activity
}

# OpenSTA commands that set the activity of every input port
proc activity_script {activity} {
    set lines {}
    lappend lines "set_power_activity -input_ports \[get_ports rst_n\] -activity 0 -duty 1 -clock clk"
    foreach item $activity {
        lassign $item bit transitions duty
        lappend lines [format "set_power_activity -input_ports \[get_ports {match\[%d\]}\] -activity %.6f -duty %.6f -clock clk" \
                           $bit $transitions $duty]
    }
    return "[join $lines \n]\n"
}

# Encoder power in mW, which must agree with the Total line of report_power
proc encoder_power {path} {
    set value [figure_line $path encoder_power_mw]
    set totals [regexp -all -inline -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} [read_text $path]]
    if {[llength $totals] != 2} {
        error "$path holds [expr {[llength $totals] / 2}] Total lines, expected 1"
    }
    set reported [lindex $totals 1]
    if {![regexp {^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $reported] || $reported <= 0} {
        error "$path: bad Total \"$reported\""
    }
    if {abs($reported * 1e3 - $value) > 0.001 + 0.01 * $value} {
        error "$path: encoder_power_mw $value against a Total of $reported W"
    }
    if {$value <= 0} {
        error "$path: encoder power $value is not positive"
    }
    return $value
}

# Power of the whole IP: the macro in this bench's own search run plus the
# encoder
proc ip_power {search_log encoder_mw} {
    set macro [figure_line $search_log power_mw]
    if {$macro <= 0} {
        error "$search_log: macro power $macro is not positive"
    }
    expr {$macro + $encoder_mw}
}

# MACRO SEARCH

# The search bench's deck, with the run's models and cells, and the encoder
# wrapper copied into the run folder
proc write_search_deck {directory} {
    global root
    set lines [split [read_text [file join $root benches search.sp]] \n]
    set map [list {$ROOT/spice/tcam_prienc_cosim.spice} prienc_cosim.spice {$ROOT} $root]
    set channel [open [file join $directory search.sp] w]
    puts $channel [lindex $lines 0]
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts -nonewline $channel [string map $map [join [lrange $lines 1 end] \n]]
    close $channel
    encoder_wrapper $directory
    spice_init $directory
}

proc start_search {directory} {
    file delete -force $directory
    file mkdir $directory
    write_search_deck $directory
    set here [pwd]
    cd $directory
    set channel [ngspice_start search.sp search.log]
    cd $here
    return $channel
}

# The search bench's post reads the run folder that SIGNOFF_DIR names
proc finish_search {channel directory} {
    global env root
    set here [pwd]
    cd $directory
    set status [catch {ngspice_finish $channel search.sp search.log {search.dat storage.dat cpu.txt}} message]
    cd $here
    if {$status} {
        error $message
    }
    set log [file join $directory post.log]
    set outer $env(SIGNOFF_DIR)
    set env(SIGNOFF_DIR) $directory
    set status [catch {exec tclsh [file join $root tcl search_post.tcl] >& $log}]
    set env(SIGNOFF_DIR) $outer
    if {$status} {
        error "the search post failed, see $log"
    }
    return $log
}

# FLOW

proc openroad_session {script log args} {
    foreach {name value} $args {
        set ::env($name) $value
    }
    set status [catch {exec openroad -no_init -threads 1 -exit $script >& $log}]
    foreach {name value} $args {
        unset ::env($name)
    }
    if {$status} {
        error "[file tail $script] failed, see $log"
    }
}

proc run_flow {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        return [flow_figures]
    }

    # The macro's search runs beside the flow, for the row ip_power
    set directory [file normalize [file join $env(SIGNOFF_DIR) search]]
    set search [start_search $directory]
    if {[catch {flow_figures} figures options]} {
        catch {exec kill {*}[pid $search]}
        catch {close $search}
        return -options $options $figures
    }
    set search_log [finish_search $search $directory]
    dict set figures ip_power_mw [ip_power $search_log [dict get $figures encoder_power_mw]]
    return $figures
}

proc flow_figures {} {
    global env flow_dir root

    if {![info exists env(FLOW_HOME)] || ![info exists env(PDK_ROOT)]} {
        error "FLOW_HOME and PDK_ROOT must be set"
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
    } else {
        set work [file join $root build flow]
    }

    # Make reruns no stage when only a variable has changed, so every run
    # starts from an empty work folder.
    file delete -force $work
    file mkdir $work

    # A make that calls this script would pass its own command-line variables
    # on to the flow through MAKEFLAGS.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain env($name)
    }

    set log [file join $work flow.log]
    if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $flow_dir tcam_prienc config.mk] \
                     FLOW_HOME=$env(FLOW_HOME) WORK_HOME=$work finish >& $log}]} {
        error "the flow failed, see $log"
    }

    set design sky130hd/tcam_prienc/base
    set odb [file join $work results $design 6_final.odb]
    if {![file isfile $odb]} {
        error "the flow wrote no $odb"
    }

    # ANTENNAS
    set antenna_log [file join $work antennas.log]
    openroad_session [file join $flow_dir antennas.tcl] $antenna_log FLOW_ODB $odb
    set report [file join $work reports $design 5_route_drc.rpt]
    set figures [dict create violations [violation_count $report $antenna_log]]

    # CORNERS
    set libraries $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
    set rules $env(PDK_ROOT)/sky130A/libs.tech/openlane
    set corner_logs {}
    foreach {corner liberty rc} {slow ss_100C_1v60 max fast ff_n40C_1v95 min} {
        set corner_log [file join $work timing_$corner.log]
        openroad_session [file join $flow_dir corner_slack.tcl] $corner_log \
            FLOW_LIBERTY $libraries/sky130_fd_sc_hd__$liberty.lib \
            FLOW_RC_RULES $rules/rules.openrcx.sky130A.$rc.calibre \
            FLOW_ODB $odb \
            FLOW_SDC [file join $flow_dir tcam_prienc constraint.sdc] \
            FLOW_SPEF [file join $work 6_final_$corner.spef]
        lappend corner_logs $corner_log
        foreach check {setup hold} {
            dict set figures ${check}_slack_${corner}_ns [slack_line $corner_log ${check}_slack_ns]
        }
    }
    foreach check {setup hold} {
        dict set figures ${check}_slack_ns [worst_slack $check $corner_logs]
    }

    # POWER
    # Typical library and wires, with the search table's MATCH sequence at 200 MHz
    set table [stim::search_table]
    set activity [match_activity [dict get $table entries] [dict get $table keys]]
    set activity_file [file join $work activity.tcl]
    set channel [open $activity_file w]
    puts -nonewline $channel [activity_script $activity]
    close $channel
    set power_log [file join $work power_tt.log]
    openroad_session [file join $flow_dir power.tcl] $power_log \
        FLOW_LIBERTY $libraries/sky130_fd_sc_hd__tt_025C_1v80.lib \
        FLOW_RC_RULES $rules/rules.openrcx.sky130A.nom.calibre \
        FLOW_ODB $odb \
        FLOW_SDC [file join $flow_dir tcam_prienc constraint.sdc] \
        FLOW_ACTIVITY $activity_file
    dict set figures encoder_power_mw [encoder_power $power_log]
    return $figures
}

# MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {run_flow} figures]} {
        puts stderr "flow: $figures"
        exit 1
    }
    foreach name {violations setup_slack_ns hold_slack_ns
                  setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns
                  encoder_power_mw ip_power_mw} {
        if {[dict exists $figures $name]} {
            puts "$name = [dict get $figures $name]"
        }
    }
}
