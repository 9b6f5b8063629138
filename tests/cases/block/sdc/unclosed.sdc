# refused: a parenthesis left open
create_clock -name bus_clk -period 5.0
set_input_delay 1.5 -clock bus_clk [all_inputs]
set_output_delay 1.5 -clock bus_clk [all_outputs]
set_load [expr {(1 + 2 * 0.1}] [get_ports {y[*]}]
