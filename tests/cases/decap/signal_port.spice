* ==========================================================================
* signal_port.spice   Stand-in decap with a signal port
* ==========================================================================
.subckt decap4 A VDD VSS BIAS
C1 VDD VSS 10f
R1 VDD VSS 1g
.ends decap4
