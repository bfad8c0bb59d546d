* tiehi: cross-coupled tie, no gate on a rail (our topology, cells/tie_pair.tcl).
* MP drives HI; MN holds MP's gate (LO) low. Bodies on the rails. CDL written by hand.
.subckt tiehi HI VDD VSS BIAS
MN LO HI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP HI LO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends tiehi
