# ==========================================================================
# tiehi.tcl   Tie-high layout, no gate on a rail
# ==========================================================================
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. tie_pair.tcl]
set w [row_cell_begin tiehi 3]
# MN W 0.50 holds LO low; MP W 1.12 (inv_1's PMOS) drives HI
set g [tie_pair 0.50 1.12]
# HI pin, left strap
pin HI metal1 [dict get $g lx0] [dict get $g nc0] [dict get $g lx1] [expr {[dict get $g py0] + 0.07}] 1 signal "" output
row_cell_ports $w 2 3 4
row_cell_end tiehi $w
quit -noprompt
