* two cells in the kit's pin order, one of them on a continuation line

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
