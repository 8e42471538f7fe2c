// ---------------------------------------------------------------------------
// chain.v: a flop into an inverter and an xor2, a nand2 into a nor2
// ---------------------------------------------------------------------------

module chain(clk, rst_n, d, a, b, y1, y2, y3);
  input clk;
  input rst_n;
  input d;
  input a;
  input b;
  output y1;
  output y2;
  output y3;
  wire q;
  wire m;
  dfrtp_4 flop (
    .CLK(clk),
    .D(d),
    .Q(q),
    .RESET_B(rst_n)
  );
  inv_1 inverter (
    .A(q),
    .Y(y1)
  );
  nand2_1 gate (
    .A(a),
    .B(b),
    .Y(m)
  );
  nor2_1 \second$gate  (
    .A(m),
    .B(a),
    .Y(y2)
  );
  xor2_1 parity (
    .A(q),
    .B(b),
    .X(y3)
  );
endmodule
