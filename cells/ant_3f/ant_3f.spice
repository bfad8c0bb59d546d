* ==========================================================================
* ant_3f.spice   Antenna diodes schematic, three fingers each
* ==========================================================================
* Each finger 0.32 x 1.60 um, the area of ant_1f's one; ties across four sites
.subckt ant_3f A VDD VSS BIAS
XDN0 VSS A dantenna w=0.32u l=1.60u
XDN1 VSS A dantenna w=0.32u l=1.60u
XDN2 VSS A dantenna w=0.32u l=1.60u
XDP0 A VDD dpantenna w=0.32u l=1.60u
XDP1 A VDD dpantenna w=0.32u l=1.60u
XDP2 A VDD dpantenna w=0.32u l=1.60u
XNT VDD VDD ntap1 w=1.92u l=0.30u
XPT VSS VSS ptap1 w=1.92u l=0.30u
.ends ant_3f
