* ==========================================================================
* no_pin.spice   Antenna bench input without pin A
* ==========================================================================
.subckt ant_x VDD VSS BIAS
X0 VSS VDD dantenna w=1u l=1u
.ends ant_x
