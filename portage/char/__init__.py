"""Characterisation of the cells: ngspice runs on the extracted netlists, Liberty tables and Verilog delays."""
