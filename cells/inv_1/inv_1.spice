* ==========================================================================
* inv_1.spice   Inverter x1 schematic
* ==========================================================================
* Bodies on the rails: only tap and biasend tie the wells; BIAS passes through
.subckt inv_1 A Y VDD VSS BIAS
MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends inv_1
