* ==========================================================================
* fill4.spice   Filler x4 schematic, no devices
* ==========================================================================
.subckt fill4 VDD VSS BIAS
.ends fill4
