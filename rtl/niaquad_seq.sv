`timescale 1ns / 1ps

// latch-based clock gate, the same function as sky130_fd_sc_hd__dlclkp
module niaquad_seq_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    // transparent while clk is low, so the gated clock never glitches
    always_latch
        if (!clk)
            enable_latched <= enable;

    assign gated_clk = clk & enable_latched;

endmodule

module niaquad_seq (
    input  logic clk,
    input  logic pd,
    input  logic amp_ok,
    output logic bias_en,
    output logic run,
    output logic ready
);

    localparam int BIAS_CLOCKS = 128;
    localparam int RUN_CLOCKS = 1024;
    localparam int FILTER_CLOCKS = 8;

    // the state is the output vector {ready, run, bias_en}, so every output comes straight from a flop
    typedef enum logic [2:0] {
        OFF   = 3'b000,
        BIAS  = 3'b001,
        RUN   = 3'b011,
        READY = 3'b111
    } state_t;

    state_t state, state_next;
    logic gated_clk;
    logic [1:0] reset_sync;
    logic reset_n;
    logic [1:0] amp_ok_sync;
    logic amp_ok_s;
    logic [9:0] timer;
    logic [2:0] filter;
    logic timer_done;
    logic filter_done;

    // clock gate
    niaquad_seq_clock_gate clock_gate (
        .clk      (clk),
        .enable   (!pd),
        .gated_clk(gated_clk)
    );

    // reset synchroniser
    always_ff @(posedge gated_clk or posedge pd)
        if (pd)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // amp_ok synchroniser
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n)
            amp_ok_sync <= 2'b00;
        else
            amp_ok_sync <= {amp_ok_sync[0], amp_ok};

    assign amp_ok_s = amp_ok_sync[1];

    // next state
    assign timer_done = (state == BIAS) ? timer == 10'(BIAS_CLOCKS - 1) : timer == 10'(RUN_CLOCKS - 1);
    assign filter_done = filter == 3'(FILTER_CLOCKS - 1);

    always_comb begin
        state_next = state;
        case (state)
            OFF:
                state_next = BIAS;
            BIAS:
                if (timer_done)
                    state_next = RUN;
            RUN:
                if (amp_ok_s && filter_done)
                    state_next = READY;
                else if (timer_done)
                    state_next = BIAS;
            READY:
                if (!amp_ok_s && filter_done)
                    state_next = RUN;
            default:
                state_next = OFF;
        endcase
    end

    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n)
            state <= OFF;
        else
            state <= state_next;

    // state timer
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n)
            timer <= '0;
        else if (state_next != state || state == READY)
            timer <= '0;
        else
            timer <= timer + 10'd1;

    // amp_ok filter
    // counts consecutive clocks on which amp_ok disagrees with the state, high in RUN and low in READY
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n)
            filter <= '0;
        else if (state_next != state)
            filter <= '0;
        else if ((state == RUN && amp_ok_s) || (state == READY && !amp_ok_s))
            filter <= filter + 3'd1;
        else
            filter <= '0;

    assign {ready, run, bias_en} = state;

endmodule
