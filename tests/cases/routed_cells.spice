* four kit-like cells, port orders unlike the pin order of any netlist
.subckt sg13g2_inv_1 Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n
.ends
.SUBCKT sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS w=1u
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
