* ============================================================================
* jt_dicedff_1.cdl  2x-redundant DICE register, rising edge
* ============================================================================

.SUBCKT jt_dicedff_1 D0 D1 CK0 CK1 Q0 Q1 VDD VSS
*.PININFO D0:I D1:I CK0:I CK1:I Q0:O Q1:O VDD:B VSS:B
* Clock buffers, one chain a copy, each serving the master and the slave of
* its own copy. The master is transparent while CK is low, the slave while
* CK is high.
MPK0 CKB0 CK0 VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNK0 CKB0 CK0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPJ0 CKBB0 CKB0 VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNJ0 CKBB0 CKB0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPK1 CKB1 CK1 VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNK1 CKB1 CK1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPJ1 CKBB1 CKB1 VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNJ1 CKBB1 CKB1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* ----------------------------------------------------------------------------
* Master, nodes MA MB MC MD
* ----------------------------------------------------------------------------
MPMA MA MD MHP0 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPMH0 MHP0 CKB0 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNMA MA MB MHN0 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNMH0 MHN0 CKBB0 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPMB MB MA VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNMB MB MC VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPMC MC MB MHP1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPMH1 MHP1 CKB1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNMC MC MD MHN1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNMH1 MHN1 CKBB1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPMD MD MC VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNMD MD MA VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* Copy 0 writes MA through its input buffer
MPI0 DB0 D0 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MNI0 DB0 D0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPMW0 MWP0 CKBB0 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MPMS0 MA DB0 MWP0 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MNMW0 MWN0 CKB0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNMS0 MA DB0 MWN0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* Copy 1 writes MC
MPI1 DB1 D1 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MNI1 DB1 D1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPMW1 MWP1 CKBB1 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MPMS1 MC DB1 MWP1 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MNMW1 MWN1 CKB1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNMS1 MC DB1 MWN1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* MB and MD written through stacks that need both clocks and both data
* inputs, with the clocked devices next to the node
MPMWB0 MPB1 D0 VDD VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPMWB1 MPB2 D1 MPB1 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPMWB2 MPB3 CKBB0 MPB2 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPMWB3 MB CKBB1 MPB3 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MNMWB0 MNB1 D0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNMWB1 MNB2 D1 MNB1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNMWB2 MNB3 CKB0 MNB2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNMWB3 MB CKB1 MNB3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPMWD0 MPD1 D0 VDD VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPMWD1 MPD2 D1 MPD1 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPMWD2 MPD3 CKBB0 MPD2 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPMWD3 MD CKBB1 MPD3 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MNMWD0 MND1 D0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNMWD1 MND2 D1 MND1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNMWD2 MND3 CKB0 MND2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNMWD3 MD CKB1 MND3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* ----------------------------------------------------------------------------
* Slave, nodes SA SB SC SD
* ----------------------------------------------------------------------------
* The master nodes stand in for the slave's data: MB and MD, which hold the
* complement of the master's bit, drive the clocked inverters, and MA and MC
* gate the stacks.
MPSA SA SD SHP0 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPSH0 SHP0 CKBB0 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNSA SA SB SHN0 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNSH0 SHN0 CKB0 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPSB SB SA VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNSB SB SC VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPSC SC SB SHP1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPSH1 SHP1 CKBB1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNSC SC SD SHN1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNSH1 SHN1 CKB1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPSD SD SC VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNSD SD SA VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* Copy 0 writes SA from MB
MPSW0 SWP0 CKB0 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MPSS0 SA MB SWP0 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MNSW0 SWN0 CKBB0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNSS0 SA MB SWN0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* Copy 1 writes SC from MD
MPSW1 SWP1 CKB1 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MPSS1 SC MD SWP1 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MNSW1 SWN1 CKBB1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNSS1 SC MD SWN1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* SB and SD stacks
MPSWB0 SPB1 MA VDD VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPSWB1 SPB2 MC SPB1 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPSWB2 SPB3 CKB0 SPB2 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPSWB3 SB CKB1 SPB3 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MNSWB0 SNB1 MA VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNSWB1 SNB2 MC SNB1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNSWB2 SNB3 CKBB0 SNB2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNSWB3 SB CKBB1 SNB3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPSWD0 SPD1 MA VDD VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPSWD1 SPD2 MC SPD1 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPSWD2 SPD3 CKB0 SPD2 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MPSWD3 SD CKB1 SPD3 VDD sg13_lv_pmos m=1 w=1.380u l=130.00n ng=1
MNSWD0 SND1 MA VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNSWD1 SND2 MC SND1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNSWD2 SND3 CKBB0 SND2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNSWD3 SD CKBB1 SND3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* Outputs from SB and SD
MPO0 Q0 SB VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNO0 Q0 SB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPO1 Q1 SD VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MNO1 Q1 SD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
