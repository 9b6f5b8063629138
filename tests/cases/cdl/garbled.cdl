module portage_inv_4 (A, Y);
  assign Y = ~A;
endmodule
