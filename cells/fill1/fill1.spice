* fill1: rails, bias line and wells only; no devices. CDL written by hand.
.subckt fill1 VDD VSS BIAS
.ends fill1
