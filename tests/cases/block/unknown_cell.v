// a cell that no LEF or Liberty of the library holds
module unknown_cell (a, y);
  input a;
  output y;
  portage_inv_9 first (.A(a), .Y(y));
endmodule
