# ==========================================================================
# nand2_1.tcl   Two-input NAND x1 layout
# ==========================================================================
# Design: A drives the NMOS next to Y, as in sg13g2_nand2_1, so A is the right input:
#   NMOS  VSS | B | x | A | Y        PMOS  VDD | B | Y | A | VDD
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. gates.tcl]
set w [row_cell_begin nand2_1 4]                   ;# kit's sg13g2_nand2_1 width in sites

# --- Devices and wiring ----------------------------------------------------
# Middle column at the cell's centre
set g [gate2 nand [snap [expr {($w - [dict get [gate_rules] Cnt_a]) / 2.0}]]]

# --- Ports and views -------------------------------------------------------
pin A metal1 {*}[dict get $g right] 1 signal "" input
pin B metal1 {*}[dict get $g left] 2 signal "" input
pin Y metal1 {*}[dict get $g Y] 3 signal "" output
row_cell_ports $w 4 5 6
row_cell_end nand2_1 $w
quit -noprompt
