* ==========================================================================
* fill1.spice   Filler x1 schematic, no devices
* ==========================================================================
.subckt fill1 VDD VSS BIAS
.ends fill1
