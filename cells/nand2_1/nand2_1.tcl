# ==========================================================================
# nand2_1.tcl   Two-input NAND x1 layout
# ==========================================================================
# Design: A drives the NMOS next to Y, as in sg13g2_nand2_1, so A is the right input:
#   NMOS  VSS | B | x | A | Y        PMOS  VDD | B | Y | A | VDD
# The kit's sg13g2_nand2_1 width, four sites.
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. gates.tcl]
gate2_cell nand2_1 nand right
quit -noprompt
