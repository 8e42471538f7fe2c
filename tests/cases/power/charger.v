// ---------------------------------------------------------------------------
// charger.v: one ideal charger on the clock, with the counter's ports
// ---------------------------------------------------------------------------

module charger(clk, rst_n, en, y);
  input clk;
  input rst_n;
  input en;
  output y;
  charger _1_ (
    .A(clk),
    .Y(y)
  );
endmodule
