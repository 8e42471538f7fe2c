// ---------------------------------------------------------------------------
// enable_register.v: one flop with enable, for clockgate -liberty
// ---------------------------------------------------------------------------

module enable_register (input clk, input en, input d, output reg q);
    always @(posedge clk)
        if (en)
            q <= d;
endmodule
