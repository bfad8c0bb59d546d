* inv_1: CMOS inverter sized for the kit's sg13g2_inv_1 drive. Bodies on the rails: the
* wells are tied only by tap and biasend. BIAS passes through. CDL written by hand.
.subckt inv_1 A Y VDD VSS BIAS
MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends inv_1
