* converter test kit, three cells from sg13g2_stdcell with their port order
.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt sg13g2_buf_1 X A
+ VDD VSS
.ends
.SUBCKT sg13g2_nand2_1 Y A B VDD VSS
.ends
