// ---------------------------------------------------------------------------
// shift_pair.v: two-stage shift register, mapped by hand
// ---------------------------------------------------------------------------

module shift_pair(clock, reset_n, d, q);
  input clock;
  wire clock;
  input reset_n;
  wire reset_n;
  input d;
  wire d;
  output q;
  wire q;
  wire d_n;
  wire stage;

  sky130_fd_sc_hd__inv_1 _1_ (
    .A(d),
    .Y(d_n)
  );
  sky130_fd_sc_hd__dfrtp_4 _2_ (
    .CLK(clock),
    .D(d_n),
    .RESET_B(reset_n),
    .Q(stage)
  );
  sky130_fd_sc_hd__dfrtp_4 _3_ (
    .CLK(clock),
    .D(stage),
    .RESET_B(reset_n),
    .Q(q)
  );
endmodule
