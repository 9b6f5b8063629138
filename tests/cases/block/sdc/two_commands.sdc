# refused: two commands on one line, where Tcl sets the load to 0.5
create_clock -name bus_clk -period 5.0
set_input_delay 1.5 -clock bus_clk [all_inputs]
set_output_delay 1.5 -clock bus_clk [all_outputs]
set_load 0.2 [get_ports {y[*]}]; set_load 0.5 [get_ports {y[*]}]
