# ==========================================================================
# nor2_1.tcl   Two-input NOR x1 layout
# ==========================================================================
# Design: B drives the PMOS next to Y, as in sg13g2_nor2_1, so B is the right input:
#   NMOS  VSS | A | Y | B | VSS      PMOS  VDD | A | x | B | Y
# The kit's sg13g2_nor2_1 width, four sites.
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. gates.tcl]
gate2_cell nor2_1 nor left
quit -noprompt
