# passes: a period of 10 / 4, which Tcl gives as 2
create_clock -name bus_clk -period [expr {10 / 4}]
set_input_delay [expr {3 / 2.0}] -clock bus_clk [all_inputs]
set_output_delay 1.5 -clock bus_clk [all_outputs]
set_load 0.2 [get_ports {y[*]}]
