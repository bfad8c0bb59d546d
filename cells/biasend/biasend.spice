* ==========================================================================
* biasend.spice   Row end schematic
* ==========================================================================
* Ties as tap's; the via stack from BIAS to its Metal4 pin is wire only
.subckt biasend VDD VSS BIAS
XNT VDD VDD ntap1 w=0.48u l=0.30u
XPT VSS VSS ptap1 w=0.48u l=0.30u
.ends biasend
