* ============================================================================
* jt_dicelatch_1.cdl  2x-redundant DICE latch, transparent while G high
* ============================================================================

.SUBCKT jt_dicelatch_1 D0 D1 G0 G1 Q0 Q1 VDD VSS
*.PININFO D0:I D1:I G0:I G1:I Q0:O Q1:O VDD:B VSS:B
* Interlocked nodes, (A B C D) holds (1 0 1 0) or (0 1 0 1). The written
* nodes A and C hold through clocked devices, which let go while their copy
* writes. B and D are written as well, only while both copies write.
MPA A D HP0 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPH0 HP0 GBB0 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNA A B HN0 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNH0 HN0 GB0 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPB B A VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNB B C VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPC C B HP1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPH1 HP1 GBB1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNC C D HN1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNH1 HN1 GB1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPD D C VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MND D A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* Copy 0: input buffer, clock buffer and clocked inverter writing A. The
* clock pair sits at the rails, the data pair at the node.
MPI0 DB0 D0 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MNI0 DB0 D0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPK0 GB0 G0 VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNK0 GB0 G0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPJ0 GBB0 GB0 VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNJ0 GBB0 GB0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPW0 WP0 GB0 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MPS0 A DB0 WP0 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MNW0 WN0 GBB0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNS0 A DB0 WN0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* Copy 1 writes C
MPI1 DB1 D1 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MNI1 DB1 D1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPK1 GB1 G1 VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNK1 GB1 G1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPJ1 GBB1 GB1 VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNJ1 GBB1 GB1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPW1 WP1 GB1 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MPS1 C DB1 WP1 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MNW1 WN1 GBB1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNS1 C DB1 WN1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* B and D written through stacks that need both clocks and both data
* inputs, with the clocked devices next to the node
MPWB0 PB1 D0 VDD VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPWB1 PB2 D1 PB1 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPWB2 PB3 GB0 PB2 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPWB3 B GB1 PB3 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MNWB0 NB1 D0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNWB1 NB2 D1 NB1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNWB2 NB3 GBB0 NB2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNWB3 B GBB1 NB3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPWD0 PD1 D0 VDD VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPWD1 PD2 D1 PD1 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPWD2 PD3 GB0 PD2 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPWD3 D GB1 PD3 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MNWD0 ND1 D0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNWD1 ND2 D1 ND1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNWD2 ND3 GBB0 ND2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNWD3 D GBB1 ND3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* Outputs from B and D, which hold the complement of A and C
MPO0 Q0 B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNO0 Q0 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPO1 Q1 D VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNO1 Q1 D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
