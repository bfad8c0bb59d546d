* ==========================================================================
* fill2.spice   Filler x2 schematic, no devices
* ==========================================================================
.subckt fill2 VDD VSS BIAS
.ends fill2
