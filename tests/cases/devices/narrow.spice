* one device at 0.300 um, just past the limit
.subckt cell_a A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=300n l=0.13u
.ends cell_a
.subckt cell_b A Y VDD VSS
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends cell_b
