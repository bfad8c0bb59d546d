* buf_2: two inverters sized for the kit's sg13g2_buf_2 drive; the output stage in two
* fingers. Bodies on the rails: the wells are tied only by tap and biasend. BIAS passes
* through. CDL written by hand.
.subckt buf_2 A X VDD VSS BIAS
MN0 net1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 net1 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN1A X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1B X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1A X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1B X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends buf_2
