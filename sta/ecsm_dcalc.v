// ---------------------------------------------------------------------------
// ecsm_dcalc.v: one dfxbp_2 flop for delay calculation
// ---------------------------------------------------------------------------

module top (clk, d, q);
  input clk;
  input d;
  output q;

  sky130_fd_sc_hd__dfxbp_2 flop (.CLK(clk), .D(d), .Q(q), .Q_N());
endmodule
