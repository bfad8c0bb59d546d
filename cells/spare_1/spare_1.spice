* ==========================================================================
* spare_1.spice   Spare nand2, nor2 and inverter on a tie-low schematic
* ==========================================================================
* Every gate input on LO; outputs nand_y, nor_y, inv_y internal; bodies on the rails
.subckt spare_1 LO VDD VSS BIAS
* Tie-low pair: MN_TIE drives LO, MP_TIE holds its gate (HI) high
MN_TIE LO HI VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1 m=1
MP_TIE HI LO VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
* nand2: NMOS in series, A next to nand_y
MN_NAND_A nand_y LO nand_x VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN_NAND_B nand_x LO VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP_NAND_A nand_y LO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP_NAND_B nand_y LO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* nor2: PMOS in series, B next to nor_y
MN_NOR_A nor_y LO VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN_NOR_B nor_y LO VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP_NOR_A nor_x LO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP_NOR_B nor_y LO nor_x VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* Inverter
MN_INV inv_y LO VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP_INV inv_y LO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends spare_1
