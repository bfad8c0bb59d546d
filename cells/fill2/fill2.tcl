# ==========================================================================
# fill2.tcl   Filler x2 layout, no devices
# ==========================================================================
source [file join [file dirname [info script]] .. common.tcl]
# Frame only, 2 sites
set w [row_cell_begin fill2 2]
row_cell_ports $w 1 2 3
row_cell_end fill2 $w
quit -noprompt
