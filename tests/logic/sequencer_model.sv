// Sequencer reference model
`timescale 1ns / 1ps

module sequencer_model #(
    parameter int SYNC_CYCLES = 2,
    parameter int N_BIAS      = 6,
    parameter int N_RUN       = 4
) (
    input  logic clk,
    input  logic pd,
    output logic sclk,
    output logic chop,
    output logic az,
    output logic lrst,
    output logic pda,
    output logic ready
);

    // The first rising CLK edge that sees PD low is edge 1. PDA is released
    // SYNC_CYCLES periods later, and SCLK runs from the next CLK high phase.
    localparam int RELEASE_EDGE = 1 + SYNC_CYCLES;

    int edges;
    int pulses;

    // Count CLK rising edges since PD fell
    always @(posedge clk or posedge pd) begin
        if (pd) edges <= 0;
        else    edges <= edges + 1;
    end

    // Derive every output from the count
    always_comb begin
        pulses = (!pd && edges > RELEASE_EDGE) ? edges - RELEASE_EDGE : 0;
        pda    = pd || edges < RELEASE_EDGE;
        sclk   = clk === 1'b1 && !pd && edges > RELEASE_EDGE;
        chop   = (pulses / 4) % 2 == 1;
        az     = pulses < N_BIAS;
        lrst   = pulses < N_BIAS;
        ready  = pulses >= N_BIAS + N_RUN;
    end

endmodule
