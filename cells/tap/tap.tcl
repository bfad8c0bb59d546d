# tap: the row's only well ties. An NWell tie (N+ Activ, drawn as Magic nsd+nsc) under VDD
# and a substrate tie (P+ Activ, psd+psc) under VSS, each across the whole site so that
# taps abut on merged Activ and every neighbour's wells enclose the ties (NW.e, pSD.b).
# Magic's ntap/ptap types would write nBuLay and SubCut, so they are not used.
source [file join [file dirname [info script]] .. common.tcl]
set w [row_cell_begin tap 1]
set c 0.16                                     ;# Cont (Cnt.a)
set cx0 [expr {($w - $c) / 2.0}]
set cx1 [expr {$cx0 + $c}]
set h $tpl(row_h)
rect nsd 0 $tpl(ntie_y0) $w $tpl(ntie_y1)
rect nsc $cx0 [expr {$h - $c / 2.0}] $cx1 [expr {$h + $c / 2.0}]
rect psd 0 $tpl(ptie_y0) $w $tpl(ptie_y1)
rect psc $cx0 [expr {-$c / 2.0}] $cx1 [expr {$c / 2.0}]
# the contacts' Metal1 lies inside the rails; repaint the rails over them
set r [expr {$tpl(rail_w) / 2.0}]
row_cell_ports $w 1 2 3
row_cell_end tap $w {CORE WELLTAP}
quit -noprompt
