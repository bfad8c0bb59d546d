# ==========================================================================
# nor2_1.tcl   Two-input NOR x1 layout
# ==========================================================================
# Design: B drives the PMOS next to Y, as in sg13g2_nor2_1, so B is the right input:
#   NMOS  VSS | A | Y | B | VSS      PMOS  VDD | A | x | B | Y
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. gates.tcl]
set w [row_cell_begin nor2_1 4]                    ;# kit's sg13g2_nor2_1 width in sites

# --- Devices and wiring ----------------------------------------------------
# Middle column at the cell's centre
set g [gate2 nor [snap [expr {($w - [dict get [gate_rules] Cnt_a]) / 2.0}]]]

# --- Ports and views -------------------------------------------------------
pin A metal1 {*}[dict get $g left] 1 signal "" input
pin B metal1 {*}[dict get $g right] 2 signal "" input
pin Y metal1 {*}[dict get $g Y] 3 signal "" output
row_cell_ports $w 4 5 6
row_cell_end nor2_1 $w
quit -noprompt
