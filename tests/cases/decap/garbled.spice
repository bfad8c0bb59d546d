* ==========================================================================
* garbled.spice   Stand-in decap with a resistor of one node
* ==========================================================================
.subckt decap4 VDD VSS BIAS
C1 VDD VSS 10f
R1 VDD
.ends decap4
