* a width that is no number
.subckt cell_a A Y VDD VSS
X1 Y A VSS VSS sg13_lv_nmos w=0.7x4u l=0.13u
.ends cell_a
.subckt cell_b A Y VDD VSS
.ends cell_b
