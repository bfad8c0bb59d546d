* fixture: extracted by signoff extract from build/gds/inv_1.gds (the leakage study's test netlist)
* inv_1, extracted by Magic
.subckt inv_1 A Y VDD VSS BIAS
X0 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A BIAS 5.3e-18
Cw1 A VDD 5.536e-17
Cw2 A VDD 8.211e-17
Cw3 A VSS 5.131e-17
Cw4 A VSS 1.4159e-16
Cw5 A Y 8.14e-17
Cw6 BIAS VDD 3.08e-18
Cw7 BIAS VDD 8.62e-18
Cw8 BIAS VSS 4.247e-17
Cw9 BIAS VSS 9.947e-17
Cw10 BIAS Y 6.93e-18
Cw11 VDD VSS 4.29e-18
Cw12 VDD VSS 5.98e-18
Cw13 VDD VSS 1.6447e-16
Cw14 VDD Y 2.392e-17
Cw15 VDD Y 1.0991e-16
Cw16 VSS Y 6.823e-17
Cw17 VSS Y 9.819e-17
.ends inv_1
