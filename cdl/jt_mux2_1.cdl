* ============================================================================
* jt_mux2_1.cdl  transmission-gate 2:1 multiplexer, X1 drive
* ============================================================================

.SUBCKT jt_mux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* Input inverters
MPI0 A0B A0 VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNI0 A0B A0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPI1 A1B A1 VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNI1 A1B A1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* Select inverter
MPS SB S VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNS SB S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* Transmission gates, TG0 on while S is low and TG1 while S is high
MNT0 N SB A0B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPT0 N S A0B VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNT1 N S A1B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPT1 N SB A1B VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
* Output inverter, which restores the level and the sense
MPO X N VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNO X N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
