// ----------------------------------------------------------------------------
// seq_tb.sv
// Self-checking testbench of the power-mode sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_tb;

    localparam int RANDOM_CYCLES = 4000;
    localparam int REPORT_LIMIT  = 20;

    integer seed = 7919;

    logic clk = 1'b0;
    logic reset_n;
    logic sleep;
    wire  gated_clk;

    logic dut_ready, dut_clamp, dut_hdr_off, dut_access;
    logic ref_ready, ref_clamp, ref_hdr_off, ref_access;

    int   checks      = 0;
    int   mismatches  = 0;
    int   unknowns    = 0;
    int   host_misses = 0;
    int   requests    = 0;
    int   performed   = 0;
    bit   reset_seen  = 0;
    bit   grant_valid = 0;
    logic grant;

    // ========================================================================
    // Clock and gate
    // ========================================================================

    always #5 clk = ~clk;

    // Always-on gate of the macro, outside the RTL
    assign gated_clk = clk | dut_hdr_off;

    // ========================================================================
    // Design and model
    // ========================================================================

    ammportfile_seq dut (
        .clk     (gated_clk),
        .reset_n (reset_n),
        .sleep   (sleep),
        .ready   (dut_ready),
        .clamp   (dut_clamp),
        .hdr_off (dut_hdr_off),
        .access  (dut_access)
    );

    seq_model model (
        .clk     (clk),
        .reset_n (reset_n),
        .sleep   (sleep),
        .ready   (ref_ready),
        .clamp   (ref_clamp),
        .hdr_off (ref_hdr_off),
        .access  (ref_access)
    );

    // ========================================================================
    // Scoreboard
    // ========================================================================

    task automatic compare_one(input string name, input logic actual, input logic expected);
        if ($isunknown(actual)) begin
            unknowns++;
            if (unknowns + mismatches + host_misses <= REPORT_LIMIT)
                $display("%t  %s unknown", $realtime, name);
        end else if (actual !== expected) begin
            mismatches++;
            if (unknowns + mismatches + host_misses <= REPORT_LIMIT)
                $display("%t  %s %b, model %b", $realtime, name, actual, expected);
        end
    endtask

    task automatic check();
        if (!reset_seen)
            return;
        checks++;
        compare_one("ready",   dut_ready,   ref_ready);
        compare_one("clamp",   dut_clamp,   ref_clamp);
        compare_one("hdr_off", dut_hdr_off, ref_hdr_off);
        compare_one("access",  dut_access,  ref_access);
    endtask

    // Host side
    // The host samples READY just ahead of each edge and expects ACCESS to
    // follow it after the edge. A reset in between voids the sample.
    task automatic host_sample();
        grant       = dut_ready;
        grant_valid = reset_n === 1'b1;
        requests++;
    endtask

    task automatic host_check();
        if (!grant_valid)
            return;
        if (dut_access === 1'b1)
            performed++;
        if (dut_access !== grant) begin
            host_misses++;
            if (unknowns + mismatches + host_misses <= REPORT_LIMIT)
                $display("%t  access %b after READY %b at the edge", $realtime, dut_access, grant);
        end
    endtask

    // ========================================================================
    // Stimulus
    // ========================================================================

    // One clock cycle. SLEEP changes 3 ns after the edge, and with bounce it
    // reverts 3 ns later while the clock is low, ahead of the next edge.
    task automatic step(input logic level, input bit bounce = 0);
        @(posedge clk);
        #2   host_check();
             check();
        #1   sleep = level;
        #0.5 check();
        if (bounce) begin
            #2.5 sleep = !level;
            #0.5 check();
            #3   check();
        end else begin
            #6   check();
        end
        host_sample();
    endtask

    task automatic hold(input logic level, input int cycles);
        repeat (cycles) step(level);
    endtask

    // Reset is asserted and released 3 ns after an edge, SLEEP changing with
    // the release.
    task automatic reset_pulse(input int cycles, input logic release_level);
        @(posedge clk);
        #3   reset_n = 1'b0;
             reset_seen = 1;
             grant_valid = 0;
        #0.5 check();
        repeat (cycles) begin
            @(posedge clk);
            #2   check();
            #1   sleep = $random(seed);
            #0.5 check();
        end
        @(posedge clk);
        #3   reset_n = 1'b1;
             sleep = release_level;
        #0.5 check();
        #6   check();
             host_sample();
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 10);
        reset_n = 1'bx;
        sleep   = 1'bx;

        // Reset from unknown inputs
        @(posedge clk);
        #3   reset_n = 1'b0;
             reset_seen = 1;
        #0.5 check();
        repeat (3) begin
            @(posedge clk);
            #2 check();
        end
        @(posedge clk);
        #3   reset_n = 1'b1;
             sleep = 1'b0;
        #0.5 check();
             host_sample();
        hold(1'b0, 4);

        // SLEEP pulses of one to four cycles
        for (int width = 1; width <= 4; width++) begin
            hold(1'b1, width);
            hold(1'b0, 5);
        end

        // Full sleep and wake
        hold(1'b1, 8);
        hold(1'b0, 5);

        // SLEEP reversed during wake
        hold(1'b1, 8);
        hold(1'b0, 1);
        hold(1'b1, 3);
        hold(1'b0, 1);
        hold(1'b1, 1);
        hold(1'b0, 5);

        // SLEEP bounces between edges, asleep and active
        hold(1'b1, 6);
        step(1'b0, 1);
        hold(1'b1, 3);
        hold(1'b0, 3);
        step(1'b1, 1);
        hold(1'b0, 3);

        // Reset released with SLEEP high
        reset_pulse(2, 1'b1);
        hold(1'b1, 5);
        hold(1'b0, 4);

        // Reset while asleep
        hold(1'b1, 6);
        reset_pulse(1, 1'b0);
        hold(1'b0, 4);

        // Random SLEEP
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            if (($random(seed) & 255) == 0)
                reset_pulse(1 + ($random(seed) & 1), $random(seed));
            else if (($random(seed) & 15) == 0)
                step(!sleep, 1);
            else if (($random(seed) % 3) == 0)
                step(!sleep);
            else
                step(sleep);
        end

        $display("checks = %0d", checks);
        $display("mismatches = %0d", mismatches);
        $display("unknowns = %0d", unknowns);
        $display("host_misses = %0d", host_misses);
        $display("accesses = %0d of %0d cycles", performed, requests);
        $display("failures = %0d", mismatches + unknowns + host_misses);
        $finish;
    end

endmodule
