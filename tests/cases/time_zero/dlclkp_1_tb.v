// ---------------------------------------------------------------------------
// dlclkp_1_tb.v: clock gate with its clock low from time zero
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module dlclkp_1_tb;
    localparam real SETTLED = 1.0;

    // ------------------------------------------------------------------------
    // stimulus
    // ------------------------------------------------------------------------

    // Every level is a declaration initializer, so no input moves at time
    // zero and a model that waits for a change never sees one.
    reg clock     = 1'b0;
    reg enabled   = 1'b1;
    reg disabled  = 1'b0;

    wire gclk_enabled;
    wire gclk_disabled;

    sky130_fd_sc_hd__dlclkp_1 open_gate   (.CLK(clock), .GATE(enabled),  .GCLK(gclk_enabled));
    sky130_fd_sc_hd__dlclkp_1 closed_gate (.CLK(clock), .GATE(disabled), .GCLK(gclk_disabled));

    // first clock pulse from 2 ns to 4 ns, no GATE moves
    initial begin
        #2 clock = 1'b1;
        #2 clock = 1'b0;
    end

    // ------------------------------------------------------------------------
    // checks
    // ------------------------------------------------------------------------

    integer failures = 0;

    task expect_level(input [8 * 16 - 1 : 0] name, input value, input wanted);
        if (value !== wanted) begin
            $display("dlclkp_1_tb: FAIL %0s is %b at %0t ps, %b expected", name, value, $time, wanted);
            failures = failures + 1;
        end
    endtask

    always @(gclk_enabled)
        if ($realtime >= SETTLED && gclk_enabled !== 1'b0 && gclk_enabled !== 1'b1) begin
            $display("dlclkp_1_tb: FAIL open_gate GCLK is %b at %0t ps", gclk_enabled, $time);
            failures = failures + 1;
        end
    always @(gclk_disabled)
        if ($realtime >= SETTLED && gclk_disabled !== 1'b0 && gclk_disabled !== 1'b1) begin
            $display("dlclkp_1_tb: FAIL closed_gate GCLK is %b at %0t ps", gclk_disabled, $time);
            failures = failures + 1;
        end

    initial begin
        // clock low from time zero
        #SETTLED;
        expect_level("open_gate", gclk_enabled, 1'b0);
        expect_level("closed_gate", gclk_disabled, 1'b0);

        // first pulse, passed by the gate latched open at time zero
        #2;
        expect_level("open_gate", gclk_enabled, 1'b1);
        expect_level("closed_gate", gclk_disabled, 1'b0);

        // after the pulse
        #2;
        expect_level("open_gate", gclk_enabled, 1'b0);
        expect_level("closed_gate", gclk_disabled, 1'b0);

        if (failures == 0)
            $display("dlclkp_1_tb: PASS");
        $finish;
    end
endmodule
