// ----------------------------------------------------------------------------
// ammportfile_seq.sv
// Power-mode sequencer for clamp and header
// ----------------------------------------------------------------------------

module ammportfile_seq (
    input  logic clk,
    input  logic reset_n,
    input  logic sleep,
    output logic ready,
    output logic clamp,
    output logic hdr_off,
    output logic access
);

    logic asleep;

    // Sequence flops
    // Reset holds the clamp on with the header powered, so the arrays come
    // up quiet and the first edge after release decides the mode.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ready  <= 1'b0;
            clamp  <= 1'b1;
            asleep <= 1'b0;
            access <= 1'b0;
        end else begin
            ready  <= !sleep;
            clamp  <= sleep && !ready;
            asleep <= sleep && clamp;
            access <= ready;
        end
    end

    // The access flop holds READY as it was at the last edge, which is what
    // qualifies the write phase and RDATA of the cycle that follows.

    // Header control
    // Kept combinational so that SLEEP falling powers the array back up
    // while the gated clock is still stopped.
    assign hdr_off = asleep && sleep;

endmodule
