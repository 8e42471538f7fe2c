// ---------------------------------------------------------------------------
// limits.v: a buf_2 driving an inv_1
// ---------------------------------------------------------------------------

module limits (a, y);
  input a;
  output y;
  wire n;

  sky130_fd_sc_hd__buf_2 drive (.A(a), .X(n));
  sky130_fd_sc_hd__inv_1 load (.A(n), .Y(y));
endmodule
