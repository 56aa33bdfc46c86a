foreach name {FLOW_LIBERTY FLOW_RC_RULES FLOW_ODB FLOW_SDC FLOW_SPEF} {
    if {![info exists ::env($name)]} {
        puts stderr "corner_slack.tcl: $name is not set"
        exit 1
    }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_checks -path_delay max -from [get_ports match*] -format full_clock_expanded

# WORST SLACK
# OpenSTA returns seconds, and about 1e30 when no path is constrained, which
# the reader rejects.
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    puts "$name = [format %.4f [expr {[sta::worst_slack_cmd $side] * 1e9}]]"
}
exit 0
