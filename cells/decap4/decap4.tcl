# ==========================================================================
# decap4.tcl   Decoupling capacitor x4 layout, no gate on a rail
# ==========================================================================
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. decap_pair.tcl]
set w [row_cell_begin decap4 4]
# MP and MPC L 1.03 across the cell; MNC W 0.50 L 0.32
decap_pair $w 1.03 0.50 0.32
row_cell_ports $w 1 2 3
row_cell_end decap4 $w
quit -noprompt
