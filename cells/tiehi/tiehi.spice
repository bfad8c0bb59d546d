* ==========================================================================
* tiehi.spice   Tie-high schematic, cross-coupled pair
* ==========================================================================
* MP drives HI, MN holds MP's gate (LO) low; bodies on the rails
.subckt tiehi HI VDD VSS BIAS
MN LO HI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP HI LO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends tiehi
