* ==========================================================================
* stand_in.spice   Antenna bench stand-in with known currents
* ==========================================================================
* One kit diode of each kind, and a 100 Gohm resistor across each diode: the bench
* must read 1.2 V / 100 Gohm = 12 pA more than the diode in each state.
.subckt ant_x A VDD VSS BIAS
X0 VSS A dantenna w=1u l=1u
X1 A VDD dpantenna w=1u l=1u
RN A VSS 100G
RP VDD A 100G
.ends ant_x
