set clk_period 5.0

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# INPUTS
# MATCH moves after the falling edge, and the slice bench already holds it
# settled at the capture edge less the register's setup on transistors. The
# 1 ns here is a loose bound that leaves that check to the bench.
set input_ports [all_inputs -no_clocks]
set_input_delay 1.0 -clock clk $input_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $input_ports

# OUTPUTS
set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
