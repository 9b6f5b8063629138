# passes: Tcl rounds an integer quotient down, to -4
create_clock -name bus_clk -period 5.0
set_input_delay 1.5 -clock bus_clk [all_inputs]
set_output_delay 1.5 -clock bus_clk [all_outputs]
set_load [expr {-7 / 2}] [get_ports {y[*]}]
