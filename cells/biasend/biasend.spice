* biasend: row-end cell. The NWell tie under VDD and the substrate tie under VSS are the
* kit's ntap1 and ptap1 (w x l of each tie's Activ), as in tap. BIAS reaches its Metal4
* pin through a via stack: wires only. CDL written by hand.
.subckt biasend VDD VSS BIAS
XNT VDD VDD ntap1 w=0.48u l=0.30u
XPT VSS VSS ptap1 w=0.48u l=0.30u
.ends biasend
