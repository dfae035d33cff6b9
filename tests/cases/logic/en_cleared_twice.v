// ---------------------------------------------------------------------------
// en_cleared_twice.v  both en flops cleared by en through a buffer
// ---------------------------------------------------------------------------

module aac_ctrl(clk, en, q);
  input clk;
  input en;
  output q;
  wire en_buffered;
  wire en_inverted;
  wire \en_sync[0] ;
  wire unrelated;
  sg13g2_buf_2 input1 (
    .A(en),
    .X(en_buffered)
  );
  sg13g2_inv_1 _07_ (
    .A(en_buffered),
    .Y(en_inverted)
  );
  assign unrelated = en_inverted;
  sg13g2_dfrbpq_1 \en_sync[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(1'h1),
    .Q(\en_sync[0] ),
    .RESET_B(en_buffered)
  );
  sg13g2_dfrbpq_1 \en_sync[1]$_DFF_PN0_  (
    .CLK(clk),
    .D(\en_sync[0] ),
    .Q(q),
    .RESET_B(unrelated)
  );
  sg13g2_dfrbpq_1 other (
    .CLK(clk),
    .D(q),
    .Q(),
    .RESET_B(1'h1)
  );
endmodule
