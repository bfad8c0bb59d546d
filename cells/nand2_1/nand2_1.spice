* ==========================================================================
* nand2_1.spice   Two-input NAND x1 schematic
* ==========================================================================
* Bodies on the rails: only tap and biasend tie the wells; BIAS passes through
.subckt nand2_1 A B Y VDD VSS BIAS
* NMOS in series, A next to Y
MN0 Y A x VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 x B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* PMOS in parallel
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends nand2_1
