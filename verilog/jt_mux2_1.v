// ============================================================================
// jt_mux2_1.v  transmission-gate 2:1 multiplexer
// ============================================================================
`timescale 1ns / 1ps

module jt_mux2_1 (
    input  wire A0,
    input  wire A1,
    input  wire S,
    output wire X
);

    assign X = S ? A1 : A0;

    // Placeholder delays until the mux has Liberty
    specify
        (A0 => X) = (0.0, 0.0);
        (A1 => X) = (0.0, 0.0);
        (S => X) = (0.0, 0.0);
    endspecify

endmodule
