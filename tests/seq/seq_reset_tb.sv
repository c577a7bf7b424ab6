// ----------------------------------------------------------------------------
// seq_reset_tb.sv
// Reset test of the sequencer from unknown inputs
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_reset_tb;

    localparam int RANDOM_STEPS = 400;
    localparam int REPORT_LIMIT = 20;

    integer seed = 104729;

    logic clk;
    logic reset_n;
    logic sleep;
    wire  gated_clk;
    logic ready, clamp, hdr_off, access;

    int checks   = 0;
    int unknowns = 0;

    assign gated_clk = clk | hdr_off;

    ammportfile_seq dut (
        .clk     (gated_clk),
        .reset_n (reset_n),
        .sleep   (sleep),
        .ready   (ready),
        .clamp   (clamp),
        .hdr_off (hdr_off),
        .access  (access)
    );

    // ========================================================================
    // Checks
    // ========================================================================

    task automatic check(input string label);
        logic [3:0] outputs;
        outputs = {ready, clamp, hdr_off, access};
        checks++;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                unknowns++;
                if (unknowns <= REPORT_LIMIT)
                    $display("%t  %s: %s is %b", $realtime, label,
                             bit_index == 3 ? "ready" : bit_index == 2 ? "clamp" :
                             bit_index == 1 ? "hdr_off" : "access", outputs[bit_index]);
            end
    endtask

    // Random or unknown level, one draw in four unknown
    function automatic logic wild();
        int draw = $random(seed) & 3;
        return draw == 3 ? 1'bx : draw[0];
    endfunction

    // ========================================================================
    // Stimulus
    // ========================================================================

    task automatic scramble_in_reset(input string label, input int steps);
        repeat (steps) begin
            #(1 + ($random(seed) & 3));
            clk   = wild();
            sleep = wild();
            #0.5 check(label);
        end
    endtask

    task automatic run_clean(input int cycles);
        repeat (cycles) begin
            #5 clk = 1'b1;
            #2 sleep = $random(seed);
            #3 clk = 1'b0;
            check("after release");
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 10);
        clk     = 1'bx;
        reset_n = 1'bx;
        sleep   = 1'bx;

        // Every input unknown
        #5   reset_n = 1'b0;
        #0.5 check("reset from unknown inputs");
        scramble_in_reset("unknown and random inputs in reset", RANDOM_STEPS);

        // Release into normal work and reset again, awake and asleep
        for (int round = 0; round < 8; round++) begin
            clk   = 1'b0;
            sleep = $random(seed);
            #5 reset_n = 1'b1;
            run_clean(4 + ($random(seed) & 7));
            sleep = round[0];
            run_clean(4);
            clk   = wild();
            sleep = wild();
            #1   reset_n = 1'b0;
            #0.5 check("reset from a running state");
            scramble_in_reset("unknown and random inputs in reset", 20);
        end

        // Unknown reset level, then asserted again
        reset_n = 1'bx;
        #2   reset_n = 1'b0;
        #0.5 check("reset after an unknown level");
        scramble_in_reset("unknown and random inputs in reset", 20);

        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
