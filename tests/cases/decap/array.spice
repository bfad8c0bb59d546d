* ==========================================================================
* array.spice   Stand-in bias array and bias decap
* ==========================================================================
* biasdecap: 5 Gohm from BIAS (120 pA at 0.6 V) and 4 Gohm from VDD.
* bias_array: 1 Gohm from VDD, 2 Gohm from BIAS (300 pA) and one biasdecap.
.subckt biasdecap VDD VSS BIAS
R1 BIAS VSS 5g
R2 VDD VSS 4g
.ends biasdecap
.subckt bias_array VDD VSS BIAS inv_1_A inv_1_Y tiehi_HI tielo_LO buf_2_A buf_2_X nand2_1_A nand2_1_B
+ nand2_1_Y nor2_1_A nor2_1_B nor2_1_Y spare_1_LO ant_1f_A ant_2f_A ant_3f_A
R1 VDD VSS 1g
R2 BIAS VSS 2g
XBD VDD VSS BIAS biasdecap
.ends bias_array
