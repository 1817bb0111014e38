// ============================================================================
// logic_flow_strobes_late.v  Strobe gates whose clock comes late
// ============================================================================
// Every enable comes from the edge that closes its gate, as in the sequencer, but
// XFR's and SCK's gates see CLK through a delay cell, after their enables change.
module strobes (CLK, RST_N, D, CMP, XFR, CNT, SCK);
  input CLK, RST_N, D;
  output CMP, XFR, CNT, SCK;
  wire clock_bar, clock_late, enable_fall, enable_rise;

  sg13g2_inv_1          clock_inverter (.A(CLK), .Y(clock_bar));
  sg13g2_dlygate4sd3_1  clock_delay    (.A(CLK), .X(clock_late));
  sg13g2_dfrbpq_1 fall_register  (.CLK(clock_bar), .D(D), .RESET_B(RST_N), .Q(enable_fall));
  sg13g2_dfrbpq_1 rise_register  (.CLK(CLK), .D(D), .RESET_B(RST_N), .Q(enable_rise));

  sg13g2_and2_1   cmp_gate (.A(CLK), .B(enable_fall), .X(CMP));
  sg13g2_and2_1   xfr_gate (.A(clock_late), .B(enable_fall), .X(XFR));
  sg13g2_nor2b_1  cnt_gate (.A(CLK), .B_N(enable_rise), .Y(CNT));
  sg13g2_nor2b_1  sck_gate (.A(clock_late), .B_N(enable_rise), .Y(SCK));
endmodule
