// two portage_inv_4 in series, for the flow's step checks
module two_inverters (a, y);
  input a;
  output y;
  wire middle;
  portage_inv_4 first (.A(a), .Y(middle));
  portage_inv_4 second (.A(middle), .Y(y));
endmodule
