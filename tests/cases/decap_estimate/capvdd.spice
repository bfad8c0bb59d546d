* ==========================================================================
* capvdd.spice   Stand-in VDD decap: 10 fF and 1.2 Gohm to VSS
* ==========================================================================
* C1 lies between VDD and BIAS, not VSS: the study must leave it out
.subckt capvdd VDD VSS BIAS
C0 VDD VSS 10f
C1 VDD BIAS 1f
R0 VDD VSS 1.2g
.ends capvdd
