* ==========================================================================
* no_leakage.spice   Stand-in decap with no DC path
* ==========================================================================
.subckt decap4 VDD VSS BIAS
C1 VDD VSS 10f
.ends decap4
