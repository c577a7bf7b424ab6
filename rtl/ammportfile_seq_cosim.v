// ----------------------------------------------------------------------------
// ammportfile_seq_cosim.v
// Vector wrapper of the sequencer for d_cosim
// ----------------------------------------------------------------------------

// The d_cosim shim maps d_in[0] and d_out[0] to the most significant bit
// of each vector, so the bit order below is the SPICE port order.
// d_cosim starts every output at zero, so clamp leaves inverted and the
// SPICE side restores it. CLAMP is then high from time zero under reset.
module ammportfile_seq_cosim (
    input  wire [2:0] seq_in,
    output wire [3:0] seq_out
);

    wire clamp;

    ammportfile_seq sequencer (
        .clk     (seq_in[2]),
        .reset_n (seq_in[1]),
        .sleep   (seq_in[0]),
        .ready   (seq_out[3]),
        .clamp   (clamp),
        .hdr_off (seq_out[1]),
        .access  (seq_out[0])
    );

    assign seq_out[2] = !clamp;

endmodule
