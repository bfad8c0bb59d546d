* fixture: extracted by signoff extract from build/gds/tap.gds (the leakage study's test netlist)
* tap, extracted by Magic
.subckt tap VDD VSS BIAS
Cw0 BIAS VDD 5.27e-18
Cw1 BIAS VSS 5.741e-17
Cw2 VDD VSS 6.096e-17
.ends tap
