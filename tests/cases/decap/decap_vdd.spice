* ==========================================================================
* decap_vdd.spice   Stand-in decaps: capacitor and resistor
* ==========================================================================
* VDD: 10 fF and 1 Gohm to VSS. BIAS: 3 fF and 2 Gohm to VSS, which the
* capacitance must leave out and the leakage power take in.
.subckt decap4 VDD VSS BIAS
C1 VDD VSS 10f
R1 VDD VSS 1g
C2 BIAS VSS 3f
R2 BIAS VSS 2g
.ends decap4
.subckt decap8 VDD VSS BIAS
C1 VDD VSS 10f
R1 VDD VSS 1g
C2 BIAS VSS 3f
R2 BIAS VSS 2g
.ends decap8
