* ==========================================================================
* biasdecap.spice   Bias-line decoupling schematic, NMOS gate on BIAS
* ==========================================================================
* Gate on BIAS; source, drain and body on VSS
.subckt biasdecap VDD VSS BIAS
MNC VSS BIAS VSS VSS sg13_lv_nmos w=1.73u l=1.03u ng=1 m=1
.ends biasdecap
