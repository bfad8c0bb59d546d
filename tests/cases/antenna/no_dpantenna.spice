* ==========================================================================
* no_dpantenna.spice   Antenna bench input with one diode kind
* ==========================================================================
.subckt ant_x A VDD VSS BIAS
X0 VSS A dantenna w=1u l=1u
.ends ant_x
