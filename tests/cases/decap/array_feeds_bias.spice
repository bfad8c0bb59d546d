* ==========================================================================
* array_feeds_bias.spice   Stand-in bias array that feeds the bias line
* ==========================================================================
* bias_array pushes 1 nA from VSS into BIAS; biasdecap takes 120 pA.
.subckt biasdecap VDD VSS BIAS
R1 BIAS VSS 5g
.ends biasdecap
.subckt bias_array VDD VSS BIAS inv_1_A inv_1_Y tiehi_HI tielo_LO buf_2_A buf_2_X nand2_1_A nand2_1_B
+ nand2_1_Y nor2_1_A nor2_1_B nor2_1_Y spare_1_LO ant_1f_A ant_2f_A ant_3f_A
I1 VSS BIAS 1n
XBD VDD VSS BIAS biasdecap
.ends bias_array
