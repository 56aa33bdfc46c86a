foreach name {FLOW_LIBERTY FLOW_RC_RULES FLOW_ODB FLOW_SDC FLOW_ACTIVITY} {
    if {![info exists ::env($name)]} {
        puts stderr "power.tcl: $name is not set"
        exit 1
    }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ACTIVITY
source $::env(FLOW_ACTIVITY)

# POWER
report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "encoder_power_mw = [format %.4f [expr {$total * 1e3}]]"
exit 0
