* ==========================================================================
* ant_2f.spice   Antenna diodes schematic, two fingers each
* ==========================================================================
* Each finger 0.48 x 1.60 um, the area of ant_1f's one; ties across three sites
.subckt ant_2f A VDD VSS BIAS
XDN0 VSS A dantenna w=0.48u l=1.60u
XDN1 VSS A dantenna w=0.48u l=1.60u
XDP0 A VDD dpantenna w=0.48u l=1.60u
XDP1 A VDD dpantenna w=0.48u l=1.60u
XNT VDD VDD ntap1 w=1.44u l=0.30u
XPT VSS VSS ptap1 w=1.44u l=0.30u
.ends ant_2f
