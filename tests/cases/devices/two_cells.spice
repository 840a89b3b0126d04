* two cells, unequal widths
.subckt cell_a A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.305u l=0.13u
.ends cell_a
.subckt cell_b A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
X1 Y A VSS VSS sg13_lv_nmos w=0.31u l=0.13u
.ends cell_b
