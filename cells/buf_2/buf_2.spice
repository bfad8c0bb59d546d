* ==========================================================================
* buf_2.spice   Buffer x2 schematic
* ==========================================================================
* Bodies on the rails: only tap and biasend tie the wells; BIAS passes through
.subckt buf_2 A X VDD VSS BIAS
* Input stage
MN0 net1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 net1 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
* Output stage, two fingers
MN1A X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1B X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1A X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1B X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends buf_2
