# portage_bussel16_central: one virtual clock for the registers around the block
#
# 5 ns, a 200 MHz bus clock. The source registers launch 1.5 ns into the cycle and the reader at the far end of
# the bus needs 1.5 ns before the edge, which leaves 2 ns for the block.
create_clock -name bus_clk -period 5.0
set_input_delay 1.5 -clock bus_clk [all_inputs]
set_output_delay 1.5 -clock bus_clk [all_outputs]

# inputs come from a cell of this library, so no kit cell is needed in the Liberty that the flow reads
set_driving_cell -lib_cell portage_inv_4 -pin Y [all_inputs]

# long bus: 1 mm of met3 at 0.214962 fF/um (sky130hd set_layer_rc) and the Z pins of three more disabled
# portage_ebufn_8 at 3.10373 fF each (typical Liberty), in pF
set_load [expr {1000 * 0.214962e-3 + 3 * 0.00310373}] [get_ports {y[*]}]
