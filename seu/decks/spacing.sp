* storage cells for the node spacing trace
* ============================================================================
* spacing.sp  one instance of each storage cell at its operating point
* ============================================================================
Vsupply VDD 0 {vdd}
Vinput  A   0 0

X1 A A A A LQ0 LQ1 VDD 0 jt_dicelatch_1
X2 A A A A RQ0 RQ1 VDD 0 jt_dicedff_1

.control
op
.endc
.end
