# ==========================================================================
# fill4.tcl   Filler x4 layout, no devices
# ==========================================================================
source [file join [file dirname [info script]] .. common.tcl]
# Frame only, 4 sites
set w [row_cell_begin fill4 4]
row_cell_ports $w 1 2 3
row_cell_end fill4 $w
quit -noprompt
