# ==========================================================================
# tielo.tcl   Tie-low layout, no gate on a rail
# ==========================================================================
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. tie_pair.tcl]
set w [row_cell_begin tielo 3]
# MN W 0.88 (kit's sg13g2_tielo output) drives LO; MP W 0.50 holds HI high
set g [tie_pair 0.88 0.50]
# LO pin, right strap
pin LO metal1 [dict get $g rx0] [expr {[dict get $g ny1] - 0.07}] [dict get $g rx1] [dict get $g pc1] 1 signal "" output
row_cell_ports $w 2 3 4
row_cell_end tielo $w
quit -noprompt
