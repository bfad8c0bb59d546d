* ==========================================================================
* tie_cross.spice   Cross-coupled tie cell, no gate on a rail
* ==========================================================================
* Each gate is driven by the other MOS's drain, so no gate is on a rail and HI is a high
* tie-off for other cells' gates.
.subckt tie_cross HI VDD VSS
MN X HI VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP HI X VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tie_cross
.end
