`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD = 100.0;

    logic clk;
    logic pd;
    logic amp_ok;
    logic bias_en, run, ready;

    int samples = 0;
    int unknown = 0;
    int resets = 0;
    int reached_run = 0;
    bit watching = 1'b0;

    niaquad_seq dut (
        .clk    (clk),
        .pd     (pd),
        .amp_ok (amp_ok),
        .bias_en(bias_en),
        .run    (run),
        .ready  (ready)
    );

    // one sample of the outputs
    task automatic sample(input string where);
        if (watching) begin
            samples++;
            if ((^{bias_en, run, ready}) === 1'bx) begin
                unknown++;
                if (unknown <= 20)
                    $display("unknown output %b%b%b at %0t (%s)", ready, run, bias_en, $time, where);
            end
        end
    endtask

    always @(bias_en, run, ready)
        sample("output change");

    always @(negedge clk)
        sample("clock");

    // clock: unknown for the first few ns, then 10 MHz
    initial begin
        clk = 1'bx;
        #3 clk = 1'b0;
        forever #(PERIOD / 2) clk = !clk;
    end

    // pd: high from time zero, as a supply ramp leaves it; amp_ok unknown until the first release
    initial begin
        pd = 1'b1;
        amp_ok = 1'bx;
        #1 watching = 1'b1;
        resets++;
        #($urandom_range(2000, 500));

        for (int trial = 0; trial < 60; trial++) begin
            // released: amp_ok toggles with random timing and length
            pd = 1'b0;
            amp_ok = $urandom_range(1, 0);
            fork
                begin
                    #($urandom_range(30000, 14000));
                end
                begin
                    forever begin
                        #($urandom_range(3000, 1));
                        amp_ok = !amp_ok;
                    end
                end
            join_any
            disable fork;
            if (run === 1'b1)
                reached_run++;

            // asserted at a random phase, with amp_ok unknown and the clock still running
            pd = 1'b1;
            amp_ok = 1'bx;
            resets++;
            #0.5 sample("0.5 ns after pd");
            #($urandom_range(1500, 1));
        end

        $display("%0d samples over %0d resets; RUN reached before %0d of them", samples, resets, reached_run);
        if (samples < 1000 || reached_run == 0)
            $fatal(1, "the reset test did not exercise the sequencer");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
