* ==========================================================================
* bias_node.spice   Stand-in bias decap: capacitor and resistor
* ==========================================================================
* BIAS: 10 fF and 2 Gohm to VSS. VDD: 5 fF and 1 Gohm to VSS, which neither
* the capacitance nor the BIAS current may take in.
.subckt biasdecap VDD VSS BIAS
C1 BIAS VSS 10f
R1 BIAS VSS 2g
C2 VDD VSS 5f
R2 VDD VSS 1g
.ends biasdecap
