* ============================================================================
* jt_tap.cdl  substrate and well tap
* ============================================================================

.SUBCKT jt_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
