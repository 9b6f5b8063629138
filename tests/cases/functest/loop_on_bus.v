  // goes in before endmodule, with mux_ab_0 A0 moved to loop_0: while sel is 0, pick_0 is fed back inverted
  // through mux_ab_0 and mux_0, and drive_0 puts it on y[0]
  portage_inv_4 loop_inv_0 (
    .A(pick_0),
    .Y(loop_0)
  );

