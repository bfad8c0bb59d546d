# ==========================================================================
# tap.tcl   Well tap layout
# ==========================================================================
source [file join [file dirname [info script]] .. common.tcl]
# Frame and well ties, 1 site
set w [row_cell_begin tap 1]
row_ties $w
row_cell_ports $w 1 2 3
# The only well ties inside a row
row_cell_end tap $w {CORE WELLTAP}
quit -noprompt
