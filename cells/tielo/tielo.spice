* ==========================================================================
* tielo.spice   Tie-low schematic, cross-coupled pair
* ==========================================================================
* MN drives LO, MP holds MN's gate (HI) high; bodies on the rails
.subckt tielo LO VDD VSS BIAS
MN LO HI VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1 m=1
MP HI LO VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ends tielo
