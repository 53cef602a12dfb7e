module read_sequencer(clk, pd, gain, en, sel, rst, tx, clamp, shr, shs, g4, valid);
  input clk;
  input pd;
  wire next;
  output en;
  sg13g2_inv_1 _1_ (
    .Y(next),
    .A(en)
  );
  sg13g2_dfrbpq_1 \count_reg[0]  (
    .RESET_B(pd),
    .Q(en),
    .D(next),
    .CLK(clk)
  );
endmodule
