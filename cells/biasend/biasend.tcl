# ==========================================================================
# biasend.tcl   Row end layout, bias line up to Metal4
# ==========================================================================
# Design: tapcell places this cell at both ends of every row (-endcap_master). It ties
# the row's edge as tap does and lifts the bias line to Metal4 at the site's middle, so
# that the block joins every row's BIAS with a Metal4 strap at each core edge.
source [file join [file dirname [info script]] .. common.tcl]
# Frame, well ties, 1 site
set w [row_cell_begin biasend 1]
row_ties $w
# Stack at the site's middle
set xm [expr {$w / 2.0}]
set y $tpl(bias_y)

# Paint each via 0.20 square: Magic writes one 0.19 cut (V1.a, Vn.a) inside its 0.005
# border. Keep each pad M1.b/2 or Mn.b/2 inside the cell's sides, with M1.d or Mn.d area.
set v 0.10
# Via1, Via2, Via3
foreach via {via1 via2 via3} {
    rect $via [expr {$xm - $v}] [expr {$y - $v}] [expr {$xm + $v}] [expr {$y + $v}]
}
# Metal1 pad, V1.c1 in x
rect metal1 [expr {$xm - 0.145}] [expr {$y - 0.18}] [expr {$xm + 0.145}] [expr {$y + 0.18}]
# Metal3 and Metal4 pads
set m 0.135; set mh 0.27                           ;# Vn.c1 in y
rect metal3 [expr {$xm - $m}] [expr {$y - $mh}] [expr {$xm + $m}] [expr {$y + $mh}]
rect metal4 [expr {$xm - $m}] [expr {$y - $mh}] [expr {$xm + $m}] [expr {$y + $mh}]

# Frame ports
row_cell_ports $w 1 2 3
# BIAS pin on Metal4
pin BIAS metal4 [expr {$xm - $m}] [expr {$y - $mh}] [expr {$xm + $m}] [expr {$y + $mh}] 3 analog
# Write class ENDCAP PRE: OpenROAD's LEF reader refuses a bare ENDCAP, and tapcell puts
# this one master at both ends of a row.
row_cell_end biasend $w {ENDCAP PRE}
quit -noprompt
