* tap: the row's well ties. The NWell tie under VDD and the substrate tie under VSS are
* the kit's ntap1 and ptap1 (w x l of each tie's Activ). CDL written by hand.
.subckt tap VDD VSS BIAS
XNT VDD VDD ntap1 w=0.48u l=0.30u
XPT VSS VSS ptap1 w=0.48u l=0.30u
.ends tap
