# ==========================================================================
# biasend.tcl   Row end layout, bias line up to Metal4
# ==========================================================================
# Design: tapcell places this cell at both ends of every row (-endcap_master). It ties
# the row's edge as tap does and lifts the bias line to Metal4 at the site's middle, so
# that the block joins every row's BIAS with a Metal4 strap at each core edge.
source [file join [file dirname [info script]] .. common.tcl]
# Frame and well ties, 1 site
set w [row_cell_begin biasend 1]
row_ties $w
set xm [expr {$w / 2.0}]
set y $tpl(bias_y)

# Via1-Via2-Via3 stack
# Paint each via 0.20 square: Magic writes one 0.19 cut (V1.a, Vn.a) inside its 0.005
# border.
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

# Ports and views
row_cell_ports $w 1 2 3
pin BIAS metal4 [expr {$xm - $m}] [expr {$y - $mh}] [expr {$xm + $m}] [expr {$y + $mh}] 3 analog
# Write class ENDCAP PRE: OpenROAD's LEF reader refuses a bare ENDCAP, and tapcell puts
# this one master at both ends of a row.
row_cell_end biasend $w {ENDCAP PRE}
quit -noprompt
