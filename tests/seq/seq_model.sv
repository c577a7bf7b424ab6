// ----------------------------------------------------------------------------
// seq_model.sv
// Reference model of the power-mode sequencer
// ----------------------------------------------------------------------------

module seq_model (
    input  logic clk,
    input  logic reset_n,
    input  logic sleep,
    output logic ready,
    output logic clamp,
    output logic hdr_off,
    output logic access
);

    typedef enum logic [1:0] {ACTIVE, DRAIN, CLAMPED, ASLEEP} state_t;

    state_t state;
    logic   performed;

    // Mode steps
    // The model runs on the ungated clock. An edge that the macro's gate
    // swallows would find ASLEEP with SLEEP high, which holds anyway.
    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= CLAMPED;
            performed <= 1'b0;
        end else begin
            performed <= (state == ACTIVE);
            if (!sleep)
                state <= ACTIVE;
            else
                case (state)
                    ACTIVE:  state <= DRAIN;
                    DRAIN:   state <= CLAMPED;
                    default: state <= ASLEEP;
                endcase
        end
    end

    // Outputs by state
    assign ready   = (state == ACTIVE);
    assign clamp   = (state == CLAMPED) || (state == ASLEEP);
    assign hdr_off = (state == ASLEEP) && (sleep === 1'b1);
    assign access  = performed;

endmodule
