`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD = 100.0;

    logic clk = 1'b0;
    logic pd;
    logic amp_ok = 1'b0;
    logic bias_en, run, ready;

    int passed = 0;
    int failed = 0;
    int gated_edges = 0;
    bit watch_unknown = 1'b0;

    niaquad_seq dut (
        .clk    (clk),
        .pd     (pd),
        .amp_ok (amp_ok),
        .bias_en(bias_en),
        .run    (run),
        .ready  (ready)
    );

    always #(PERIOD / 2) clk = !clk;

    always @(posedge dut.gated_clk)
        gated_edges++;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s (bias_en %b run %b ready %b)", $time, what, bias_en, run, ready);
        end
    endtask

    task automatic expect_outputs(input logic [2:0] expected, input string what);
        check({ready, run, bias_en} === expected, what);
    endtask

    // waits for n clock edges and samples just after the last one
    task automatic edges(input int n);
        repeat (n) @(posedge clk);
        #1;
    endtask

    // amp_ok changes 30 ns after a rising edge, away from the sampling point
    task automatic set_amp_ok(input logic value);
        @(posedge clk);
        #30 amp_ok = value;
    endtask

    // unknown outputs at any time after the first power-down
    // $isunknown of a concatenation reads 1 for known bits in Icarus, so the reduction XOR is used
    always @(bias_en, run, ready, negedge clk)
        if (watch_unknown && (^{bias_en, run, ready}) === 1'bx) begin
            failed++;
            $display("FAIL at %0t: unknown output %b%b%b", $time, ready, run, bias_en);
        end

    initial begin
        int start;

        $timeformat(-9, 0, " ns", 12);

        // pd goes from unknown to high, as a supply ramp would leave it
        #1 pd = 1'b1;
        #1 watch_unknown = 1'b1;

        // power-down
        edges(5);
        expect_outputs(3'b000, "outputs low in power-down");
        check(gated_edges == 0, "no gated clock edge in power-down");

        // release and bias
        @(negedge clk);
        #20 pd = 1'b0;
        edges(2);
        expect_outputs(3'b000, "OFF through the reset synchroniser");
        edges(1);
        expect_outputs(3'b001, "BIAS on the third edge after release");
        edges(127);
        expect_outputs(3'b001, "BIAS holds for 128 clocks");
        edges(1);
        expect_outputs(3'b011, "RUN after 128 clocks of BIAS");

        // amp_ok for 7 clocks is ignored
        set_amp_ok(1'b1);
        edges(7);
        #29 amp_ok = 1'b0;
        edges(12);
        expect_outputs(3'b011, "RUN kept after amp_ok for 7 clocks");

        // amp_ok for 8 clocks enters READY
        set_amp_ok(1'b1);
        edges(9);
        expect_outputs(3'b011, "RUN until the 8th synchronised sample");
        edges(1);
        expect_outputs(3'b111, "READY after synchroniser and 8 clocks of amp_ok");

        // a low amp_ok for 7 clocks is ignored
        set_amp_ok(1'b0);
        edges(7);
        #29 amp_ok = 1'b1;
        edges(12);
        expect_outputs(3'b111, "READY kept after amp_ok low for 7 clocks");

        // a low amp_ok for 8 clocks returns to RUN
        set_amp_ok(1'b0);
        edges(9);
        expect_outputs(3'b111, "READY until the 8th low sample");
        edges(1);
        expect_outputs(3'b011, "RUN after amp_ok low for 8 clocks");

        // timeout in RUN
        edges(1023);
        expect_outputs(3'b011, "RUN holds for 1024 clocks");
        edges(1);
        expect_outputs(3'b001, "BIAS after the RUN timeout");
        edges(127);
        expect_outputs(3'b001, "BIAS again for 128 clocks");
        edges(1);
        expect_outputs(3'b011, "RUN again after the new BIAS");

        // READY from the second RUN
        set_amp_ok(1'b1);
        edges(10);
        expect_outputs(3'b111, "READY from the second RUN");

        // power-down while READY, in the high phase of the clock
        @(posedge clk);
        #20 pd = 1'b1;
        #1;
        expect_outputs(3'b000, "outputs low at once on power-down");
        start = gated_edges;
        edges(20);
        check(gated_edges == start, "gated clock stopped in power-down");
        expect_outputs(3'b000, "outputs stay low in power-down");

        // power-down at random phases and lengths
        for (int trial = 0; trial < 200; trial++) begin
            #($urandom_range(2000, 1)) pd = 1'b0;
            amp_ok = $urandom_range(1, 0);
            #($urandom_range(16000, 1)) pd = 1'b1;
            #1;
            expect_outputs(3'b000, "outputs low on power-down at a random phase");
            start = gated_edges;
            #($urandom_range(1000, 300));
            check(gated_edges == start, "gated clock stopped after a random power-down");
        end

        // wake-up after the random trials
        amp_ok = 1'b0;
        @(negedge clk);
        #45 pd = 1'b0;
        edges(131);
        expect_outputs(3'b011, "RUN 131 clocks after release");

        if (failed != 0)
            $fatal(1, "%0d passed, %0d failed", passed, failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
