* ==========================================================================
* garbled.spice   A dantenna line without its length
* ==========================================================================
* garbled: a dantenna line without its length
.subckt garbled A VDD VSS BIAS
X0 VSS A dantenna w=0.96u l=
X1 A VDD dpantenna w=0.96u l=1.6u
.ends garbled
