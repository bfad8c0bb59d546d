* ==========================================================================
* bias_array.spice   Every row cell once, between row ends
* ==========================================================================
* BIAS: one net through every cell's bias line; signal pins as ports CELL_PIN
.subckt bias_array VDD VSS BIAS inv_1_A inv_1_Y tiehi_HI tielo_LO buf_2_A buf_2_X nand2_1_A nand2_1_B nand2_1_Y nor2_1_A nor2_1_B nor2_1_Y spare_1_LO ant_1f_A ant_2f_A ant_3f_A
XE1 VDD VSS BIAS biasend
XT VDD VSS BIAS tap
XF VDD VSS BIAS fill1
XF2 VDD VSS BIAS fill2
XF4 VDD VSS BIAS fill4
XI inv_1_A inv_1_Y VDD VSS BIAS inv_1
XH tiehi_HI VDD VSS BIAS tiehi
XL tielo_LO VDD VSS BIAS tielo
XB buf_2_A buf_2_X VDD VSS BIAS buf_2
XN nand2_1_A nand2_1_B nand2_1_Y VDD VSS BIAS nand2_1
XR nor2_1_A nor2_1_B nor2_1_Y VDD VSS BIAS nor2_1
XS spare_1_LO VDD VSS BIAS spare_1
XA1 ant_1f_A VDD VSS BIAS ant_1f
XA2 ant_2f_A VDD VSS BIAS ant_2f
XA3 ant_3f_A VDD VSS BIAS ant_3f
XD4 VDD VSS BIAS decap4
XD8 VDD VSS BIAS decap8
XBD VDD VSS BIAS biasdecap
XE2 VDD VSS BIAS biasend
.ends bias_array
