* ==========================================================================
* ant_3f.spice   Three fingers, plain numbers, continuation
* ==========================================================================
* ant_3f: three fingers, plain numbers, a continuation line
.subckt ant_3f A VDD VSS BIAS
X0 VSS A dantenna w=3.2e-07 l=1.6e-06
X1 VSS A dantenna w=320n
+ l=1600n
X2 VSS A dantenna w=0.32u l=1.6u
X3 A VDD dpantenna w=0.32u l=1.6u
X4 A VDD dpantenna w=0.32u l=1.6u
X5 A VDD dpantenna w=0.32u l=1.6u
.ends ant_3f
