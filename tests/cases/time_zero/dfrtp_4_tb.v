// ---------------------------------------------------------------------------
// dfrtp_4_tb.v: flop with its clear low from time zero
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module dfrtp_4_tb;
    localparam real SETTLED = 1.0;

    // ------------------------------------------------------------------------
    // stimulus
    // ------------------------------------------------------------------------

    // Every level is a declaration initializer, so no input moves at time
    // zero and a model that waits for a change never sees one.
    reg clock_low   = 1'b0;
    reg clock_high  = 1'b1;
    reg data        = 1'b1;
    reg cleared_n   = 1'b0;
    reg released_n  = 1'b1;

    wire q_cleared;
    wire q_cleared_high;
    wire q_released;

    sky130_fd_sc_hd__dfrtp_4 cleared      (.CLK(clock_low),  .D(data), .RESET_B(cleared_n),  .Q(q_cleared));
    sky130_fd_sc_hd__dfrtp_4 cleared_high (.CLK(clock_high), .D(data), .RESET_B(cleared_n),  .Q(q_cleared_high));
    sky130_fd_sc_hd__dfrtp_4 released     (.CLK(clock_low),  .D(data), .RESET_B(released_n), .Q(q_released));

    // clear released at 2 ns, first rising edge of both clocks at 5 ns
    initial begin
        #2 cleared_n  = 1'b1;
        #2 clock_high = 1'b0;
        #1 clock_low  = 1'b1;
        clock_high = 1'b1;
    end

    // ------------------------------------------------------------------------
    // checks
    // ------------------------------------------------------------------------

    integer failures = 0;

    task expect_level(input [8 * 16 - 1 : 0] name, input value, input wanted);
        if (value !== wanted) begin
            $display("dfrtp_4_tb: FAIL %0s is %b at %0t ps, %b expected", name, value, $time, wanted);
            failures = failures + 1;
        end
    endtask

    // a cleared flop must never show x or z once its output has settled
    always @(q_cleared)
        if ($realtime >= SETTLED && q_cleared !== 1'b0 && q_cleared !== 1'b1) begin
            $display("dfrtp_4_tb: FAIL cleared Q is %b at %0t ps", q_cleared, $time);
            failures = failures + 1;
        end
    always @(q_cleared_high)
        if ($realtime >= SETTLED && q_cleared_high !== 1'b0 && q_cleared_high !== 1'b1) begin
            $display("dfrtp_4_tb: FAIL cleared_high Q is %b at %0t ps", q_cleared_high, $time);
            failures = failures + 1;
        end

    initial begin
        #SETTLED;
        expect_level("cleared", q_cleared, 1'b0);
        expect_level("cleared_high", q_cleared_high, 1'b0);

        // a flop never cleared holds x until its first edge
        expect_level("released", q_released, 1'bx);

        // after the release and before the edge
        #2.5;
        expect_level("cleared", q_cleared, 1'b0);
        expect_level("cleared_high", q_cleared_high, 1'b0);

        // after the edge
        #2.5;
        expect_level("cleared", q_cleared, 1'b1);
        expect_level("cleared_high", q_cleared_high, 1'b1);
        expect_level("released", q_released, 1'b1);

        if (failures == 0)
            $display("dfrtp_4_tb: PASS");
        $finish;
    end
endmodule
