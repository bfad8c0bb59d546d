# tiehi: a logic 1 through MP's channel, for unused inputs; no gate on VDD or VSS.
# MP (W 1.12, as inv_1's PMOS; the kit's sg13g2_tiehi output PMOS is 1.155) drives HI;
# MN (W 0.50) only holds MP's gate low. 3 sites.
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. tie_pair.tcl]
set w [row_cell_begin tiehi 3]
set g [tie_pair 0.50 1.12]
# HI on the left column strap, between MN's gate contact and MP's drain
pin HI metal1 [dict get $g lx0] [dict get $g nc0] [dict get $g lx1] [expr {[dict get $g py0] + 0.07}] 1 signal "" output
row_cell_ports $w 2 3 4
row_cell_end tiehi $w
quit -noprompt
