# ==========================================================================
# decap8.tcl   Decoupling capacitor x8 layout, no gate on a rail
# ==========================================================================
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. decap_pair.tcl]
set w [row_cell_begin decap8 8]
# Twice decap4's gate areas: MP and MPC L 2.06; MNC W 0.50 L 0.72
decap_pair $w 2.06 0.50 0.72
row_cell_ports $w 1 2 3
row_cell_end decap8 $w
quit -noprompt
