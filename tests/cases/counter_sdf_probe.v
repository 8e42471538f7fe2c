// ---------------------------------------------------------------------------
// counter_sdf_probe.v: SDF annotation and measured delays of two instances
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// A second top beside counter_tb. FLOP names a flop instance with pins CLK,
// RESET_B and Q, XOR a two-input instance with pins A, B and X, both under
// counter_tb.mapped; the plusarg +sdf= names the SDF to annotate.
module counter_sdf_probe;
    localparam real SETTLED = 2.0;

    reg [8 * 1024 - 1 : 0] sdf;

    initial begin
        if (!$value$plusargs("sdf=%s", sdf)) begin
            $display("counter_sdf: no +sdf= given");
            $fatal(1);
        end
        $sdf_annotate(sdf, counter_tb.mapped);
    end

    function known(input value);
        known = value === 1'b0 || value === 1'b1;
    endfunction

    // ------------------------------------------------------------------------
    // flop: CLK rise to Q, where no clear came after the clock edge
    // ------------------------------------------------------------------------

    realtime clock_at = -1.0e6;
    realtime clear_at = -1.0e6;
    reg      q_was    = 1'bx;

    always @(posedge `FLOP.CLK)
        clock_at = $realtime;

    always @(negedge `FLOP.RESET_B)
        clear_at = $realtime;

    always @(`FLOP.Q) begin
        if (known(q_was) && known(`FLOP.Q) && clock_at > clear_at && $realtime - clock_at < SETTLED)
            $display("counter_sdf: flop CLK %s %.1f ps", `FLOP.Q ? "rise" : "fall", 1000.0 * ($realtime - clock_at));
        q_was = `FLOP.Q;
    end

    // ------------------------------------------------------------------------
    // xor: one input moving alone, the other settled
    // ------------------------------------------------------------------------

    realtime a_at = -1.0e6, a_before = -1.0e6;
    realtime b_at = -1.0e6, b_before = -1.0e6;
    reg      x_was = 1'bx;

    always @(`XOR.A) begin
        a_before = a_at;
        a_at     = $realtime;
    end

    always @(`XOR.B) begin
        b_before = b_at;
        b_at     = $realtime;
    end

    // an input counts only where it moved once, with the other input still
    always @(`XOR.X) begin
        if (known(x_was) && known(`XOR.X)) begin
            if (a_at - b_at > SETTLED && a_at - a_before > SETTLED && $realtime - a_at < SETTLED)
                $display("counter_sdf: xor A %s %.1f ps", `XOR.X ? "rise" : "fall", 1000.0 * ($realtime - a_at));
            else if (b_at - a_at > SETTLED && b_at - b_before > SETTLED && $realtime - b_at < SETTLED)
                $display("counter_sdf: xor B %s %.1f ps", `XOR.X ? "rise" : "fall", 1000.0 * ($realtime - b_at));
        end
        x_was = `XOR.X;
    end
endmodule
