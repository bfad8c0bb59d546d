# biasend: the row-end cell, placed by tapcell -endcap_master at both ends of every row.
# It ties the row's edge (the tap's ties, row_ties) and lifts the bias line to Metal4 by a
# Via1-Via2-Via3 stack at the site's middle, so that the block can join every row's BIAS
# with a Metal4 strap at each core edge (design review R1). 1 site.
source [file join [file dirname [info script]] .. common.tcl]
set w [row_cell_begin biasend 1]
row_ties $w
set xm [expr {$w / 2.0}]
set y $tpl(bias_y)
# each via painted 0.20 square: one 0.19 cut (V1.a, Vn.a) with Magic's 0.005 border
set v 0.10
foreach via {via1 via2 via3} {
    rect $via [expr {$xm - $v}] [expr {$y - $v}] [expr {$xm + $v}] [expr {$y + $v}]
}
# Metal1 pad under Via1: V1.c1 in x, M1.d area, M1.b/2 from the cell's sides
rect metal1 [expr {$xm - 0.145}] [expr {$y - 0.18}] [expr {$xm + 0.145}] [expr {$y + 0.18}]
# Metal3 and Metal4 pads: Vn.c1 in y, Mn.d area, Mn.b/2 from the cell's sides
set m 0.135; set mh 0.27
rect metal3 [expr {$xm - $m}] [expr {$y - $mh}] [expr {$xm + $m}] [expr {$y + $mh}]
rect metal4 [expr {$xm - $m}] [expr {$y - $mh}] [expr {$xm + $m}] [expr {$y + $mh}]
row_cell_ports $w 1 2 3
pin BIAS metal4 [expr {$xm - $m}] [expr {$y - $mh}] [expr {$xm + $m}] [expr {$y + $mh}] 3 analog
# LEF has no ENDCAP class without a subtype (OpenROAD's reader refuses a bare one);
# tapcell puts this one master at both ends of a row.
row_cell_end biasend $w {ENDCAP PRE}
quit -noprompt
