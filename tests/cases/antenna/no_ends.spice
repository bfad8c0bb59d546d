* ==========================================================================
* no_ends.spice   Antenna bench input cut short
* ==========================================================================
.subckt ant_x A VDD VSS BIAS
X0 VSS A dantenna w=1u l=1u
X1 A VDD dpantenna w=1u l=1u
