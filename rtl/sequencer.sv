// Rancap sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int N_BIAS = 6,
    parameter int N_RUN  = 4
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

    localparam int WAKE_COUNT = N_BIAS + N_RUN;
    localparam int COUNT_BITS = $clog2(WAKE_COUNT + 1);

    logic       pd_meta;
    logic       pd_sync;
    logic       run;
    logic       clock_enable;
    logic [1:0] chop_count;
    logic [COUNT_BITS-1:0] wake_count;

    // synchronise the release of PD
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            pd_meta <= 1'b0;
            pd_sync <= 1'b0;
        end else begin
            pd_meta <= 1'b1;
            pd_sync <= pd_meta;
        end
    end

    // release the analog power-down
    always_ff @(posedge clk or posedge pd) begin
        if (pd) run <= 1'b0;
        else    run <= pd_sync;
    end

    assign pda = ~run;

    // gate the sample clock while CLK is low, so SCLK has no glitch
    always_ff @(negedge clk or posedge pd) begin
        if (pd) clock_enable <= 1'b0;
        else    clock_enable <= run;
    end

    assign sclk = clk & clock_enable;

    // divide the sample clock by eight for the chopper
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            chop_count <= 2'd0;
            chop       <= 1'b0;
        end else if (clock_enable) begin
            chop_count <= chop_count + 2'd1;
            if (chop_count == 2'd3) chop <= ~chop;
        end
    end

    // count bias settling, then valid samples
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            wake_count <= '0;
            az         <= 1'b1;
            lrst       <= 1'b1;
            ready      <= 1'b0;
        end else if (clock_enable) begin
            if (wake_count != COUNT_BITS'(WAKE_COUNT)) wake_count <= wake_count + 1'b1;
            if (wake_count == COUNT_BITS'(N_BIAS - 1)) begin
                az   <= 1'b0;
                lrst <= 1'b0;
            end
            if (wake_count == COUNT_BITS'(WAKE_COUNT - 1)) ready <= 1'b1;
        end
    end

endmodule
