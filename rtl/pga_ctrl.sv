// PGA phase control

module pga_ctrl (
    input  logic phi1,
    input  logic phi1e,
    input  logic phi2,
    input  logic range_sel,
    input  logic rst_n,
    output logic sample,
    output logic sample_early,
    output logic amplify,
    output logic amplify_g1,
    output logic amplify_g4,
    output logic preset
);

    logic range_q;

    // Range register
    // Take the range at the start of the sample phase so that the gain
    // switches never change while phi2 holds the amplify phase.
    always_ff @(posedge phi1 or negedge rst_n) begin
        if (!rst_n) begin
            range_q <= 1'b0;
        end else begin
            range_q <= range_sel;
        end
    end

    // Phase outputs
    assign sample       = phi1;
    assign sample_early = phi1e;
    assign amplify      = phi2;

    // Gain selection
    assign amplify_g1 = phi2 & ~range_q;
    assign amplify_g4 = phi2 & range_q;

    // Reset
    assign preset = ~rst_n;

endmodule
