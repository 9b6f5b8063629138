  // goes in before endmodule: while sel[0] is 0, ring_x is fed back inverted, and it drives nothing else
  wire ring_x;
  wire ring_n;

  portage_mux2_4 ring_mux (
    .A0(ring_n),
    .A1(a[0]),
    .S(sel[0]),
    .X(ring_x)
  );

  portage_inv_4 ring_inv (
    .A(ring_x),
    .Y(ring_n)
  );

