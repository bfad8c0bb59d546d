* ==========================================================================
* nand_2.spice   Two-input NAND for the study's state order
* ==========================================================================
.subckt nand_2 A B Y VDD VSS BIAS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
X1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
X2 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X3 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
.ends nand_2
