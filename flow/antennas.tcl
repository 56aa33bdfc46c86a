if {![info exists ::env(FLOW_ODB)]} {
    puts stderr "antennas.tcl: FLOW_ODB is not set"
    exit 1
}

read_db $::env(FLOW_ODB)
puts "antenna_nets = [check_antennas -verbose]"
exit 0
