# refused: not UTF-8
create_clock -name bus_clk -period 5.0 µ
