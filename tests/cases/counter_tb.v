// ---------------------------------------------------------------------------
// counter_tb.v: mapped counter against its RTL, cycle by cycle
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module counter_tb;
    parameter  integer CYCLES       = 64;
    localparam integer MIDWAY_RESET = 44;
    localparam integer SHOWN        = 8;
    localparam [15:0]  MIXED        = 16'b1011_0010_1110_0110;

    reg        clk = 1'b0;
    reg        rst_n;
    reg        en;
    wire [3:0] q_rtl;
    wire [3:0] q_gates;

    counter_rtl reference (.clk(clk), .rst_n(rst_n), .en(en), .q(q_rtl));
    counter     mapped    (.clk(clk), .rst_n(rst_n), .en(en), .q(q_gates));

    // ------------------------------------------------------------------------
    // stimulus plan, one entry a cycle
    // ------------------------------------------------------------------------

    // reset with en high, 20 counts through a wrap, 6 holds, 16 cycles of
    // mixed enable, a reset while counting, then 18 counts through a wrap
    function enable_at(input integer cycle);
        if (cycle < 22)
            enable_at = 1'b1;
        else if (cycle < 28)
            enable_at = 1'b0;
        else if (cycle < 44)
            enable_at = MIXED[cycle - 28];
        else
            enable_at = 1'b1;
    endfunction

    function reset_at(input integer cycle);
        reset_at = cycle < 2 || cycle == MIDWAY_RESET + 1;
    endfunction

    // ------------------------------------------------------------------------
    // comparison and events seen
    // ------------------------------------------------------------------------

    integer   cycle;
    integer   compared   = 0;
    integer   mismatches = 0;
    integer   wraps      = 0;
    integer   holds      = 0;
    integer   resets     = 0;
    reg [3:0] previous   = 4'bx;
    reg       edge_enable;
    reg       edge_reset_free;

    // A cycle counts as compared only where the RTL gives a known value. A hold
    // at 0 is not counted, because a counter stuck in reset shows the same.
    task compare;
        begin
            if (^q_rtl !== 1'bx)
                compared = compared + 1;
            if (q_gates !== q_rtl) begin
                mismatches = mismatches + 1;
                if (mismatches <= SHOWN)
                    $display("counter_tb: cycle %0d at %0t: RTL %b, netlist %b", cycle, $time, q_rtl, q_gates);
            end else if (^previous !== 1'bx && edge_reset_free) begin
                if (edge_enable && rst_n && previous == 4'd15 && q_gates == 4'd0)
                    wraps = wraps + 1;
                if (!edge_enable && rst_n && q_gates == previous && q_gates != 4'd0)
                    holds = holds + 1;
                if (!rst_n && previous != 4'd0 && q_gates == 4'd0)
                    resets = resets + 1;
            end
            previous = q_gates;
        end
    endtask

    // ------------------------------------------------------------------------
    // one cycle: inputs at 2 ns, rising edge at 5 ns, sample at 8 ns
    // ------------------------------------------------------------------------

    // The midway reset falls after the rising edge, so only an asynchronous
    // clear brings q to 0 by the sample.
    initial begin
        $timeformat(-9, 0, " ns", 0);
        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            #2 en = enable_at(cycle);
               rst_n = !reset_at(cycle);
            #3 clk = 1'b1;
               edge_enable = en;
               edge_reset_free = rst_n;
            #1 if (cycle == MIDWAY_RESET)
                   rst_n = 1'b0;
            #2 compare;
            #2 clk = 1'b0;
        end

        $display("counter_tb: %0d of %0d cycles compared, %0d mismatches, %0d wraps 15 to 0, %0d holds, %0d resets while counting",
                 compared, CYCLES, mismatches, wraps, holds, resets);
        if (mismatches != 0 || compared < CYCLES || wraps == 0 || holds == 0 || resets == 0) begin
            if (mismatches != 0)
                $display("counter_tb: the netlist differs from the RTL");
            if (compared < CYCLES)
                $display("counter_tb: fewer cycles compared than planned");
            if (wraps == 0)
                $display("counter_tb: no wrap from 15 to 0 was seen");
            if (holds == 0)
                $display("counter_tb: no hold was seen");
            if (resets == 0)
                $display("counter_tb: no reset while counting was seen");
            $display("counter_tb: FAIL");
            $fatal(1);
        end
        $display("counter_tb: PASS");
        $finish;
    end
endmodule
