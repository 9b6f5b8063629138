# passes: the committed long bus model
create_clock -name bus_clk -period 5.0
set_input_delay 1.5 -clock bus_clk [all_inputs]
set_output_delay 1.5 -clock bus_clk [all_outputs]
set_load [expr {1000 * 0.214962e-3 + 3 * 0.00310373}] [get_ports {y[*]}]
