// ============================================================================
// jt_dicedff_1.v  2x-redundant DICE register, rising edge
// ============================================================================
`timescale 1ns / 1ps

// In legal use the copies are equal (D0 = D1, CK0 = CK1). The master is
// written while both clocks are low and D0 = D1, and the slave takes the
// master's bit while both clocks are high.
//
// One copy alone never writes a latch. The slave's copy 0 is written from MB
// and its copy 1 from MD. MB reads low while the master holds 0 and master
// copy 1 (CK1 low) drives D1 = 1, and MD likewise for copy 0, so a slave copy
// whose clock is high alone can see a 1 against a stored 0. The outputs then
// follow the latch's rule.
//
//   slave  copy writing a 1 alone             Q0  Q1
//   0      slave copy 0 (CK0 = 1, CK1 = 0)     0   1
//   0      slave copy 1 (CK1 = 1, CK0 = 0)     1   0
//   1      either                              1   1
//
// ngspice on the extracted netlist gives the same rails at typ_1p20V_25C and
// slow_1p08V_125C in every case (seu/copies.py --cell jt_dicedff_1).
module jt_dicedff_1 (
    input  wire D0,
    input  wire D1,
    input  wire CK0,
    input  wire CK1,
    output wire Q0,
    output wire Q1
);

    reg master;
    reg slave;
    reg write;

    // An unknown clock or data pin may or may not write, so a bit is lost
    // unless it already equals what would be written.
    always @(D0 or D1 or CK0 or CK1) begin
        write = !CK0 & !CK1 & (D0 ~^ D1);
        if (write === 1'b1)
            master = D0;
        else if (write === 1'bx && !(D0 === master && D1 === master))
            master = 1'bx;

        write = CK0 & CK1;
        if (write === 1'b1)
            slave = master;
        else if (write === 1'bx && slave !== master)
            slave = 1'bx;
    end

    wire slave_data0 = master | (!CK1 & D1);
    wire slave_data1 = master | (!CK0 & D0);

    assign Q0 = slave | (CK1 & slave_data1);
    assign Q1 = slave | (CK0 & slave_data0);

endmodule
