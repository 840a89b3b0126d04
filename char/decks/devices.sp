* every library cell, for the device census
* ============================================================================
* devices.sp  one instance of each cell at its operating point
* ============================================================================
Vsupply VDD 0 {vdd}
Vinput  A   0 0

X1 A Y1 VDD 0 jt_inv_1
X2 VDD 0 jt_tap
X3 A A A A Q0 Q1 VDD 0 jt_dicelatch_1
X4 A A A M VDD 0 jt_mux2_1
X5 A A A A R0 R1 VDD 0 jt_dicedff_1

.control
op
.endc
.end
