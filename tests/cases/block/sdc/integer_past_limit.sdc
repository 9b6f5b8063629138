# refused: one past the largest 64-bit integer, where Tcl goes on in bignums
create_clock -name bus_clk -period 5.0
set_input_delay 1.5 -clock bus_clk [all_inputs]
set_output_delay 1.5 -clock bus_clk [all_outputs]
set_load [expr {(9223372036854775807 + 1) * 1e-18}] [get_ports {y[*]}]
