* ==========================================================================
* ant_2f.spice   Two fingers with areas and perimeters
* ==========================================================================
* ant_2f: two fingers, areas and perimeters given
.subckt ant_2f A VDD VSS BIAS
X0 VSS A dantenna w=0.48u l=1.6u a=0.768p p=4.16u
X1 VSS A dantenna w=0.48u l=1.6u a=0.768p p=4.16u
X2 A VDD dpantenna w=0.48u l=1.6u a=0.768p p=4.16u
X3 A VDD dpantenna w=0.48u l=1.6u a=0.768p p=4.16u
.ends ant_2f
