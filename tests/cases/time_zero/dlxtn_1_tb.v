// ---------------------------------------------------------------------------
// dlxtn_1_tb.v: latch open from time zero
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module dlxtn_1_tb;
    localparam real SETTLED = 1.0;

    // ------------------------------------------------------------------------
    // stimulus
    // ------------------------------------------------------------------------

    // Every level is a declaration initializer, so no input moves at time
    // zero and a model that waits for a change never sees one.
    reg gate_n    = 1'b0;
    reg data_high = 1'b1;
    reg data_low  = 1'b0;

    wire q_high;
    wire q_low;

    sky130_fd_sc_hd__dlxtn_1 high (.D(data_high), .GATE_N(gate_n), .Q(q_high));
    sky130_fd_sc_hd__dlxtn_1 low  (.D(data_low),  .GATE_N(gate_n), .Q(q_low));

    // both data move at 2 ns, the latch closes at 4 ns, the data move back at 5 ns
    initial begin
        #2 data_high = 1'b0;
        data_low = 1'b1;
        #2 gate_n = 1'b1;
        #1 data_high = 1'b1;
        data_low = 1'b0;
    end

    // ------------------------------------------------------------------------
    // checks
    // ------------------------------------------------------------------------

    integer failures = 0;

    task expect_level(input [8 * 16 - 1 : 0] name, input value, input wanted);
        if (value !== wanted) begin
            $display("dlxtn_1_tb: FAIL %0s is %b at %0t ps, %b expected", name, value, $time, wanted);
            failures = failures + 1;
        end
    endtask

    always @(q_high)
        if ($realtime >= SETTLED && q_high !== 1'b0 && q_high !== 1'b1) begin
            $display("dlxtn_1_tb: FAIL high Q is %b at %0t ps", q_high, $time);
            failures = failures + 1;
        end
    always @(q_low)
        if ($realtime >= SETTLED && q_low !== 1'b0 && q_low !== 1'b1) begin
            $display("dlxtn_1_tb: FAIL low Q is %b at %0t ps", q_low, $time);
            failures = failures + 1;
        end

    initial begin
        // open from time zero, Q follows D
        #SETTLED;
        expect_level("high", q_high, 1'b1);
        expect_level("low", q_low, 1'b0);

        // still open after D moved
        #2;
        expect_level("high", q_high, 1'b0);
        expect_level("low", q_low, 1'b1);

        // closed, holding what D was at 4 ns
        #3;
        expect_level("high", q_high, 1'b0);
        expect_level("low", q_low, 1'b1);

        if (failures == 0)
            $display("dlxtn_1_tb: PASS");
        $finish;
    end
endmodule
