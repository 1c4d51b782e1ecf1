// Sequencer reset test
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real CLK_PERIOD = 2000.0;

    logic clk = 1'b0;
    logic pd;
    logic [5:0] outputs;
    logic [5:0] unknown_seen = '0;
    integer checkpoints = 0;

    sequencer dut (
        .clk(clk), .pd(pd),
        .sclk(outputs[5]), .chop(outputs[4]), .az(outputs[3]),
        .lrst(outputs[2]), .pda(outputs[1]), .ready(outputs[0])
    );

    function automatic string output_name(input int index);
        case (index)
            5: return "sclk";
            4: return "chop";
            3: return "az";
            2: return "lrst";
            1: return "pda";
            default: return "ready";
        endcase
    endfunction

    // Flag any output that is X or Z
    task automatic check(input string where, input bit quiet = 1'b0);
        checkpoints++;
        for (int i = 0; i < 6; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                if (!unknown_seen[i]) $display("UNKNOWN %s = %b %s, at %0.3f ns", output_name(i), outputs[i], where, $realtime);
                unknown_seen[i] = 1'b1;
            end
        end
        if (!quiet) $display("reset test: %-30s sclk chop az lrst pda ready = %b", where, outputs);
    endtask

    task automatic clock_cycles(input int count, input string where);
        for (int n = 0; n < count; n++) begin
            #(CLK_PERIOD / 2.0) clk = 1'b1;
            #1.0 check({where, ", CLK high"}, 1'b1);
            #(CLK_PERIOD / 2.0 - 1.0) clk = 1'b0;
            #1.0 check({where, ", CLK low"}, 1'b1);
        end
    endtask

    initial begin
        // Raise PD from an unknown level with CLK stopped low
        #10.0 pd = 1'b1;
        #1.0 check("PD high, CLK stopped low");

        // Stop CLK high under PD
        #100.0 clk = 1'b1;
        #1.0 check("PD high, CLK stopped high");
        #100.0 clk = 1'b0;
        #1.0 check("PD high, CLK low again");

        // Run CLK under PD
        clock_cycles(6, "PD high, CLK running");

        // Wake, then assert PD while CLK is high
        pd = 1'b0;
        clock_cycles(16, "PD low");
        #(CLK_PERIOD / 2.0) clk = 1'b1;
        #(CLK_PERIOD / 4.0) pd = 1'b1;
        #1.0 check("PD raised while CLK high");
        clock_cycles(3, "PD high after a wake");

        // Wake, then assert PD while CLK is low
        pd = 1'b0;
        clock_cycles(16, "PD low");
        #(CLK_PERIOD / 4.0) pd = 1'b1;
        #1.0 check("PD raised while CLK low");
        clock_cycles(3, "PD high after a wake");

        $display("reset test: %0d checkpoints", checkpoints);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
