// ============================================================================
// logic_flow_strobes.v  Strobe gates with right and swapped enable phases
// ============================================================================
// CMP and CNT take their enables from the edge that closes their gate, as the
// sequencer does; XFR and SCK from the edge that opens it, so they glitch.
module strobes (CLK, RST_N, D, CMP, XFR, CNT, SCK);
  input CLK, RST_N, D;
  output CMP, XFR, CNT, SCK;
  wire clock_bar, enable_fall, enable_rise;

  sg13g2_inv_1    clock_inverter (.A(CLK), .Y(clock_bar));
  sg13g2_dfrbpq_1 fall_register  (.CLK(clock_bar), .D(D), .RESET_B(RST_N), .Q(enable_fall));
  sg13g2_dfrbpq_1 rise_register  (.CLK(CLK), .D(D), .RESET_B(RST_N), .Q(enable_rise));

  sg13g2_and2_1   cmp_gate (.A(CLK), .B(enable_fall), .X(CMP));
  sg13g2_and2_1   xfr_gate (.A(CLK), .B(enable_rise), .X(XFR));
  sg13g2_nor2b_1  cnt_gate (.A(CLK), .B_N(enable_rise), .Y(CNT));
  sg13g2_nor2b_1  sck_gate (.A(CLK), .B_N(enable_fall), .Y(SCK));
endmodule
