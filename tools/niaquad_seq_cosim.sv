`timescale 1ns / 1ps

module niaquad_seq_cosim (
    input  logic clk,
    input  logic pd,
    input  logic amp_ok,
    output logic bias_en,
    output logic run,
    output logic ready
);

    // ivlng writes the first input values before any process waits on them, so a pd held high from
    // time zero would reach no asynchronous reset. pd is held low for the first picosecond to give it an edge.
    logic powered = 1'b0;

    initial
        #0.001 powered = 1'b1;

    niaquad_seq sequencer (
        .clk    (clk),
        .pd     (pd & powered),
        .amp_ok (amp_ok),
        .bias_en(bias_en),
        .run    (run),
        .ready  (ready)
    );

endmodule
