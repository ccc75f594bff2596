// PGA phase control

module pga_ctrl (
    input  logic phi1,
    input  logic phi1e,
    input  logic phi2,
    input  logic range_sel,
    input  logic range16_sel,
    input  logic rst_n,
    output logic sample,
    output logic sample_early,
    output logic amplify,
    output logic amplify_g1,
    output logic amplify_g4,
    output logic amplify_b,
    output logic short_b,
    output logic autozero,
    output logic noise_hold,
    output logic cm_select,
    output logic output_reset,
    output logic preset
);

    logic range_q;
    logic range16_q;
    logic phi1_late;
    logic phi1e_late;

    // Range registers
    // Take both ranges at the start of the sample phase so that the gain
    // switches never change while phi2 holds the amplify phase.
    always_ff @(posedge phi1 or negedge rst_n) begin
        if (!rst_n) begin
            range_q   <= 1'b0;
            range16_q <= 1'b0;
        end else begin
            range_q   <= range_sel;
            range16_q <= range16_sel;
        end
    end

    // Late phase copies
    // The lines that PHI1 or PHI1E gate rise on the edge that loads the range registers, so they
    // are ANDed with copies delayed past the registers' clock-to-output. They then rise late and
    // still fall on time. Each copy is three kit delay gates, kept by name through synthesis and
    // the flow. At the slow cell corner (1.08 V, 125 C) with 1 ns phase edges the register's
    // clock-to-output is 0.59 ns, and three sg13g2_dlygate4sd3_1 give about 2 ns. Even at the fast
    // corner (1.32 V, -40 C) they give about 0.9 ns, so the copy is late at any one corner.
    // The flow checks at both cell corners, with the built clock tree, that each copy rises
    // after the registers' outputs have settled.
    logic phi1_first, phi1_second;
    logic phi1e_first, phi1e_second;

    (* keep *) sg13g2_dlygate4sd3_1 phi1_delay_first (.X(phi1_first), .A(phi1));
    (* keep *) sg13g2_dlygate4sd3_1 phi1_delay_second (.X(phi1_second), .A(phi1_first));
    (* keep *) sg13g2_dlygate4sd3_1 phi1_delay_third (.X(phi1_late), .A(phi1_second));
    (* keep *) sg13g2_dlygate4sd3_1 phi1e_delay_first (.X(phi1e_first), .A(phi1e));
    (* keep *) sg13g2_dlygate4sd3_1 phi1e_delay_second (.X(phi1e_second), .A(phi1e_first));
    (* keep *) sg13g2_dlygate4sd3_1 phi1e_delay_third (.X(phi1e_late), .A(phi1e_second));

    // Phase outputs
    assign sample       = phi1;
    assign sample_early = phi1e & phi1e_late & ~range16_q;
    assign amplify      = phi2;

    // Group flips and shorts
    // Group A flips on amplify at every range. Group B flips at gains 1 and 4,
    // group C at gain 1 only, and each is shorted to the other side otherwise.
    assign amplify_b  = phi2 & ~range16_q;
    assign amplify_g1 = phi2 & ~range_q & ~range16_q;
    assign short_b    = phi2 & range16_q;
    assign amplify_g4 = phi2 & (range_q | range16_q);

    // Gain-16 sample phase
    assign autozero     = phi1e & phi1e_late & range16_q;
    assign noise_hold   = phi1 & phi1_late & range16_q;
    assign cm_select    = phi1 & phi1_late & range16_q;
    assign output_reset = ~phi2 & ~(phi1 & phi1_late & range16_q);

    // Reset
    assign preset = ~rst_n;

endmodule
