// Sequencer testbench
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real CLK_PERIOD   = 2000.0;
    localparam int  EPISODES     = 120;
    localparam int  SEED_COUNT   = 6;
    localparam int  REPORT_LIMIT = 20;

    // READY is due 12 CLK periods after the first CLK edge that sees PD low
    localparam real READY_MIN_NS = 12.0 * CLK_PERIOD;
    localparam real READY_MAX_NS = 13.0 * CLK_PERIOD;

    logic clk = 1'b0;
    logic pd;
    logic run_clock = 1'b1;

    logic [5:0] dut_out;
    logic [5:0] model_out;

    sequencer dut (
        .clk(clk), .pd(pd),
        .sclk(dut_out[5]), .chop(dut_out[4]), .az(dut_out[3]),
        .lrst(dut_out[2]), .pda(dut_out[1]), .ready(dut_out[0])
    );

    sequencer_model #(.SYNC_CYCLES(2), .N_BIAS(6), .N_RUN(4)) model (
        .clk(clk), .pd(pd),
        .sclk(model_out[5]), .chop(model_out[4]), .az(model_out[3]),
        .lrst(model_out[2]), .pda(model_out[1]), .ready(model_out[0])
    );

    integer seed_list [SEED_COUNT] = '{1, 2, 3, 4, 5, 6};
    integer seed_name;
    integer seed;
    integer failures = 0;
    integer checks = 0;
    integer seed_failures;
    integer dut_edges [6];
    integer model_edges [6];
    integer ready_rises = 0;
    logic   counting = 1'b0;
    realtime pd_fall_time = 0.0;
    realtime last_check_time = -1.0;

    // Run the sample clock
    always begin
        #(CLK_PERIOD / 2.0);
        if (run_clock) clk = ~clk;
    end

    // Count rising edges, so a glitch of no width is seen
    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 6; bit_index++) begin : edge_counters
            always @(posedge dut_out[bit_index]) if (counting) dut_edges[bit_index]++;
            always @(posedge model_out[bit_index]) if (counting) model_edges[bit_index]++;
        end
    endgenerate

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

    task automatic record_failure(input string what);
        failures++;
        seed_failures++;
        if (failures <= REPORT_LIMIT)
            $display("MISMATCH at %0.3f ns (seed %0d): %s", $realtime, seed_name, what);
    endtask

    // Compare the outputs, values and edge counts
    // An edge count that differs is counted once and then aligned, so one
    // glitch does not fail every later check.
    task automatic compare(input string when);
        string detail;
        bit differs;
        if (!counting || $realtime == last_check_time) return;
        last_check_time = $realtime;
        checks++;
        differs = 1'b0;
        detail = when;
        for (int i = 0; i < 6; i++) begin
            if (dut_out[i] !== model_out[i]) begin
                differs = 1'b1;
                detail = {detail, $sformatf(" %s=%b expected %b", output_name(i), dut_out[i], model_out[i])};
            end
            if (dut_edges[i] != model_edges[i]) begin
                differs = 1'b1;
                detail = {detail, $sformatf(" %s rose %0d times, expected %0d", output_name(i), dut_edges[i], model_edges[i])};
                dut_edges[i] = model_edges[i];
            end
        end
        if (differs) record_failure(detail);
    endtask

    // Check on every output change
    always @(dut_out or model_out) begin
        fork
            begin
                #0.001;
                compare("on change:");
            end
        join_none
    end

    // Check in the middle of every CLK phase
    always @(clk) begin
        fork
            begin
                #(CLK_PERIOD / 4.0);
                compare("mid-phase:");
            end
        join_none
    end

    // Time READY from the fall of PD
    always @(negedge pd) pd_fall_time = $realtime;
    always @(posedge dut_out[0]) begin
        if (counting) begin
            realtime delay;
            delay = $realtime - pd_fall_time;
            ready_rises++;
            if (delay <= READY_MIN_NS || delay >= READY_MAX_NS)
                record_failure($sformatf("READY rose %0.1f ns after PD fell", delay));
        end
    end

    function automatic integer pick(input integer low, input integer high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // Wait a random time, keeping off the CLK edges by at least 1 ns
    task automatic wait_off_edge(input integer low_ns, input integer high_ns);
        integer target;
        realtime phase;
        target = pick(low_ns, high_ns);
        #(target);
        phase = $realtime - CLK_PERIOD / 2.0 * $floor($realtime / (CLK_PERIOD / 2.0));
        if (phase < 1.0) #(1.0 - phase);
        else if (phase > CLK_PERIOD / 2.0 - 1.0) #(CLK_PERIOD / 2.0 - phase + 1.0);
    endtask

    // Run one episode of power-down and wake
    task automatic episode;
        integer kind;
        kind = pick(0, 5);
        pd = 1'b1;
        case (kind)
            0: wait_off_edge(1, 900);
            1: wait_off_edge(1, 30);
            default: wait_off_edge(1, 12000);
        endcase
        pd = 1'b0;
        case (kind)
            2, 3: wait_off_edge(1, 30000);
            4: wait_off_edge(26000, 30000);
            default: wait_off_edge(30000, 200000);
        endcase
    endtask

    initial begin
        pd = 1'b1;
        #(CLK_PERIOD * 3.25);
        for (int i = 0; i < 6; i++) begin
            dut_edges[i] = 0;
            model_edges[i] = 0;
        end
        counting = 1'b1;

        for (int s = 0; s < SEED_COUNT; s++) begin
            seed_name = seed_list[s];
            seed = seed_name;
            seed_failures = 0;
            $display("logic bench: seed %0d, %0d episodes", seed_name, EPISODES);
            for (int e = 0; e < EPISODES; e++) episode();
            $display("logic bench: seed %0d done at %0.3f ms, %0d mismatches", seed_name, $realtime / 1.0e6, seed_failures);
        end

        // Stop with PD high and CLK stopped in each phase
        pd = 1'b1;
        wait_off_edge(1, 4000);
        run_clock = 1'b0;
        #(CLK_PERIOD * 5);
        compare("clock stopped:");
        run_clock = 1'b1;
        #(CLK_PERIOD * 3);

        $display("logic bench: %0d checks, %0d READY rises", checks, ready_rises);
        if (ready_rises == 0) record_failure("READY never rose");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
