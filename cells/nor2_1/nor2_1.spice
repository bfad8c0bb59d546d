* ==========================================================================
* nor2_1.spice   Two-input NOR x1 schematic
* ==========================================================================
* Bodies on the rails: only tap and biasend tie the wells; BIAS passes through
.subckt nor2_1 A B Y VDD VSS BIAS
* NMOS in parallel
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* PMOS in series, B next to Y
MP0 x A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y B x VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends nor2_1
