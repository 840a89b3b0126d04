* jt_cell, two nodes and a buffer pair, as Magic writes an extracted cell
.subckt jt_cell IN OUT VDD VSS
X0 a IN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.42u l=0.13u pre_layout=0
X1 b a VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.42u l=0.13u pre_layout=0
Cw0 b VSS 1.2e-16
.ends jt_cell
