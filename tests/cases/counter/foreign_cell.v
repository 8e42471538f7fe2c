// ---------------------------------------------------------------------------
// foreign_cell.v: good.v with a kit cell that the library lacks
// ---------------------------------------------------------------------------

module counter (clk, rst_n, en, q);
    input        clk;
    input        rst_n;
    input        en;
    output [3:0] q;

    wire [3:0] q;
    wire [3:0] next;
    wire       enable;
    wire       gated_clk;
    wire       carry1_n;
    wire       carry1;
    wire       q2_n;
    wire       carry2;

    // clock gate
    sky130_fd_sc_hd__buf_2    enable_buffer (.A(en), .X(enable));
    sky130_fd_sc_hd__dlclkp_1 clock_gate    (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

    // increment
    sky130_fd_sc_hd__inv_1   next0        (.A(q[0]), .Y(next[0]));
    sky130_fd_sc_hd__xor2_1  next1        (.A(q[0]), .B(q[1]), .X(next[1]));
    sky130_fd_sc_hd__nand2_1 carry1_nand  (.A(q[0]), .B(q[1]), .Y(carry1_n));
    sky130_fd_sc_hd__and2_1  carry1_and   (.A(q[0]), .B(q[1]), .X(carry1));
    sky130_fd_sc_hd__xor2_1  next2        (.A(q[2]), .B(carry1), .X(next[2]));
    sky130_fd_sc_hd__inv_1   q2_inv       (.A(q[2]), .Y(q2_n));
    sky130_fd_sc_hd__nor2_1  carry2_nor   (.A(carry1_n), .B(q2_n), .Y(carry2));
    sky130_fd_sc_hd__xor2_1  next3        (.A(q[3]), .B(carry2), .X(next[3]));

    // state
    sky130_fd_sc_hd__dfrtp_4 flop0 (.CLK(gated_clk), .D(next[0]), .RESET_B(rst_n), .Q(q[0]));
    sky130_fd_sc_hd__dfrtp_4 flop1 (.CLK(gated_clk), .D(next[1]), .RESET_B(rst_n), .Q(q[1]));
    sky130_fd_sc_hd__dfrtp_4 flop2 (.CLK(gated_clk), .D(next[2]), .RESET_B(rst_n), .Q(q[2]));
    sky130_fd_sc_hd__dfrtp_4 flop3 (.CLK(gated_clk), .D(next[3]), .RESET_B(rst_n), .Q(q[3]));
endmodule
