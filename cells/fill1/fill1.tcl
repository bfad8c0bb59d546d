# ==========================================================================
# fill1.tcl   Filler x1 layout, no devices
# ==========================================================================
source [file join [file dirname [info script]] .. common.tcl]
# Frame only, 1 site
set w [row_cell_begin fill1 1]
row_cell_ports $w 1 2 3
row_cell_end fill1 $w
quit -noprompt
