# tap: the row's only well ties inside a row (row_ties in cells/common.tcl), 1 site.
source [file join [file dirname [info script]] .. common.tcl]
set w [row_cell_begin tap 1]
row_ties $w
row_cell_ports $w 1 2 3
row_cell_end tap $w {CORE WELLTAP}
quit -noprompt
