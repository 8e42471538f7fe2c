// ---------------------------------------------------------------------------
// power_tb.v: the mapped design under its SDF, dumped over the power window
// ---------------------------------------------------------------------------
// alcurve check power fills this template into its run folder. Each input
// port moves at the time at which the ngspice run's ramp of that port
// crosses its input threshold, so both runs see the same stimulus. The VCD
// starts at the window's start and ends at the window's end, where the
// marker window_end moves, so that its first and last time stamps bound the
// window that OpenSTA divides the toggle counts by.

`timescale 1ns / 1fs

module {bench};
{regs}
    reg window_end = 1'b0;

    {module} dut ({connections});

    initial $sdf_annotate("{sdf}", {bench}.dut);

    // Levels at time zero, one delta after the models' always blocks have
    // started to wait, so that a latch or a clear already sees them.
    initial #0 begin
{levels}
    end

    // the ports' threshold crossings of the ngspice run, in ns
{events}

    initial begin
        #{window_start};
        $dumpfile("{vcd}");
        $dumpvars(0, {bench});
        #{window_length} window_end = 1'b1;
        $display("{bench}: window end at %0t", $time);
        $finish;
    end
endmodule
