// ============================================================================
// top.v  one-inverter netlist for floorplan tests
// ============================================================================
module top (
  input  wire a,
  output wire y
);

  sg13g2_inv_1 inverter (.A(a), .Y(y));

endmodule
