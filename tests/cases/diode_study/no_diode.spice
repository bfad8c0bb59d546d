* ==========================================================================
* no_diode.spice   A on a capacitor only, no diode
* ==========================================================================
* no_diode: A on a capacitor only
.subckt no_diode A VDD VSS BIAS
Cw0 A VSS 1.2e-16
.ends no_diode
