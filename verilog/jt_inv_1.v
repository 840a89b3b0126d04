// ============================================================================
// jt_inv_1.v  inverter, X1 drive
// ============================================================================
`timescale 1ns / 1ps

module jt_inv_1 (
    input  wire A,
    output wire Y
);

    not (Y, A);

    specify
        (A => Y) = (0.0, 0.0);
    endspecify

endmodule
