# refused: Tcl 8.6 has no underscores in numbers
create_clock -name bus_clk -period 5.0
set_input_delay 1.5 -clock bus_clk [all_inputs]
set_output_delay 1.5 -clock bus_clk [all_outputs]
set_load [expr {1_000 * 0.0001}] [get_ports {y[*]}]
