* ==========================================================================
* decap4.spice   Decoupling capacitor x4 schematic, gate-isolated
* ==========================================================================
* MN and MP hold H at VDD and L at VSS; MNC hangs on H, MPC on L; bodies on the rails
.subckt decap4 VDD VSS BIAS
MN L H VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP H L VDD VDD sg13_lv_pmos w=0.30u l=1.03u ng=1 m=1
MNC VSS H VSS VSS sg13_lv_nmos w=0.50u l=0.32u ng=1 m=1
MPC VDD L VDD VDD sg13_lv_pmos w=1.22u l=1.03u ng=1 m=1
.ends decap4
