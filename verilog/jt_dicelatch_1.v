// ============================================================================
// jt_dicelatch_1.v  2x-redundant DICE latch, legal inputs
// ============================================================================
`timescale 1ns / 1ps

// The copies are equal in legal use (D0 = D1, G0 = G1). The latch is
// transparent while G0 and G1 are high and holds its bit while both are low.
module jt_dicelatch_1 (
    input  wire D0,
    input  wire D1,
    input  wire G0,
    input  wire G1,
    output wire Q0,
    output wire Q1
);

    reg state;

    always @(D0 or D1 or G0 or G1)
        if (G0 && G1) state <= D0;

    assign Q0 = state;
    assign Q1 = state;

    // Placeholder delays until the latch has Liberty
    specify
        (D0 => Q0) = (0.0, 0.0);
        (D1 => Q1) = (0.0, 0.0);
        (G0 => Q0) = (0.0, 0.0);
        (G1 => Q1) = (0.0, 0.0);
    endspecify

endmodule
