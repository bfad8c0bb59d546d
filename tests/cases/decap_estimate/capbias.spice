* ==========================================================================
* capbias.spice   Stand-in BIAS decap: 5 fF and 60 Gohm to VSS
* ==========================================================================
* C1 lies between BIAS and VDD, not VSS: the study must leave it out
.subckt capbias VDD VSS BIAS
C0 BIAS VSS 5f
C1 BIAS VDD 2f
R0 BIAS VSS 60g
.ends capbias
