* ==========================================================================
* tap.spice   Well tap schematic
* ==========================================================================
* NWell tie under VDD, substrate tie under VSS: w x l of each tie's Activ
.subckt tap VDD VSS BIAS
XNT VDD VDD ntap1 w=0.48u l=0.30u
XPT VSS VSS ptap1 w=0.48u l=0.30u
.ends tap
