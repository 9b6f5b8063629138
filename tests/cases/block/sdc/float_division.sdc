# passes: one operand is a float, so the quotient is 0.224273
create_clock -name bus_clk -period 5.0
set_input_delay 1.5 -clock bus_clk [all_inputs]
set_output_delay 1.5 -clock bus_clk [all_outputs]
set_load [expr {224273 / 1000000.0}] [get_ports {y[*]}]
