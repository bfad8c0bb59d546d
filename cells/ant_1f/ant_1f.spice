* ==========================================================================
* ant_1f.spice   Antenna diodes schematic, one finger each
* ==========================================================================
* Each diode 0.96 x 1.60 um; ties as tap's, across the cell's three sites
.subckt ant_1f A VDD VSS BIAS
XDN0 VSS A dantenna w=0.96u l=1.60u
XDP0 A VDD dpantenna w=0.96u l=1.60u
XNT VDD VDD ntap1 w=1.44u l=0.30u
XPT VSS VSS ptap1 w=1.44u l=0.30u
.ends ant_1f
