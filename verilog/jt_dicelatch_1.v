// ============================================================================
// jt_dicelatch_1.v  2x-redundant DICE latch
// ============================================================================
`timescale 1ns / 1ps

// In legal use the copies are equal (D0 = D1, G0 = G1). The latch is
// transparent while G0 and G1 are high and holds its bit while both are low.
//
// Only a legal write changes the stored bit. A copy whose clock is high and
// whose data differs from the stored bit drives its own ring node alone, and
// the ring restores that node when the clock falls. With both clocks high and
// D0 != D1, the copy that agrees with the stored bit changes nothing, so the
// other copy acts alone. The outputs meanwhile are given below.
//
//   stored  copy writing the other bit  Q0  Q1  held after G low
//   0       copy 0 (G0 = 1, D0 = 1)      0   1   0
//   0       copy 1 (G1 = 1, D1 = 1)      1   0   0
//   1       copy 0 or copy 1             1   1   1
//
// One of the two ring nodes next to the written one is then pulled both ways
// and settles at 0.19 to 0.26 V, so the output buffered from it reads 1
// whatever the stored bit. The other floats meanwhile. ngspice on the
// extracted netlist gives the same rails at typ_1p20V_25C and
// slow_1p08V_125C in every case (seu/copies.py).
module jt_dicelatch_1 (
    input  wire D0,
    input  wire D1,
    input  wire G0,
    input  wire G1,
    output wire Q0,
    output wire Q1
);

    reg state;
    reg write;

    // An unknown clock or data pin may or may not write, so the bit is lost
    // unless both data pins already equal it.
    always @(D0 or D1 or G0 or G1) begin
        write = G0 & G1 & (D0 ~^ D1);
        if (write === 1'b1)
            state <= D0;
        else if (write === 1'bx && !(D0 === state && D1 === state))
            state <= 1'bx;
    end

    assign Q0 = state | (G1 & D1);
    assign Q1 = state | (G0 & D0);

    // Placeholder delays until the latch has Liberty
    specify
        (D0 => Q0) = (0.0, 0.0);
        (D1 => Q1) = (0.0, 0.0);
        (G0 => Q0) = (0.0, 0.0);
        (G1 => Q1) = (0.0, 0.0);
    endspecify

endmodule
