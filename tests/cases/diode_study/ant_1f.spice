* ==========================================================================
* ant_1f.spice   Extracted ant_1f form, one finger
* ==========================================================================
* ant_1f as signoff extract writes it: one finger of each diode
.subckt ant_1f A VDD VSS BIAS
X0 VSS A dantenna w=0.96u l=1.6u
X1 A VDD dpantenna w=0.96u l=1.6u
Cw0 A VSS 1.2e-16
Cw1 A VDD 9.8e-17
.ends ant_1f
