# ==========================================================================
# buf_2.tcl   Buffer x2 layout
# ==========================================================================
# Design: one diffusion per type, the input stage sharing its source column with the
# output stage, whose two fingers flank X:
#   net1 | G1 | rail | G2a | X | G2b | rail
# The diffusion steps down to the input stage's width inside the shared column.
source [file join [file dirname [info script]] .. common.tcl]
set w [row_cell_begin buf_2 5]                     ;# kit's sg13g2_buf_2 width in sites
set h $tpl(row_h)

# --- Devices ---------------------------------------------------------------
# x: columns and gates 0.51 apart (Cnt.a + 2 x Cnt.f + Gat.a)
set cx {0.355 0.865 1.375 1.885}                   ;# Cont columns c0..c3
set gx {0.625 1.135 1.645}                         ;# G1, G2a, G2b
# Activ ends, width step
set ax0 0.285; set ax1  2.115; set step 0.905      ;# step Act.c left of G2a
# y: sg13g2_buf_2's widths, L 0.13
set ny1 2.14;  set ny0a 1.50;  set ny0b 1.40       ;# NMOS: 0.64 in, 2 x 0.74
set py0 2.90;  set py1a 3.90;  set py1b 4.02       ;# PMOS: 1.00 in, 2 x 1.12
if {$ny0b < $tpl(nmos_y0) || $py1b > $tpl(pmos_y1)} {
    isotap_fail "buf_2: a diffusion leaves the template's device band"
}
# Diffusions, stepped
rect ndiff $ax0 $ny0a $step $ny1
rect ndiff $step $ny0b $ax1 $ny1
rect pdiff $ax0 $py0 $step $py1a
rect pdiff $step $py0 $ax1 $py1b

# Contact columns
proc col {i} {global cx; return [lindex $cx $i]}
foreach i {0 1 2 3} {
    set x0 [col $i]; set x1 [expr {$x0 + 0.16}]
    # c0, c1: narrower input diffusion
    set nb [expr {$i < 2 ? $ny0a : $ny0b}]
    set pt [expr {$i < 2 ? $py1a : $py1b}]
    rect ndc $x0 [expr {$nb + 0.07}] $x1 [expr {$ny1 - 0.07}]
    rect pdc $x0 [expr {$py0 + 0.07}] $x1 [expr {$pt - 0.07}]
    # Extend Metal1 0.05 past each column's ends: Magic centres the cuts, and M1.c1 then
    # holds at any height.
    rect metal1 $x0 [expr {$nb + 0.02}] $x1 [expr {$nb + 0.07}]
    rect metal1 $x0 [expr {$ny1 - 0.07}] $x1 [expr {$ny1 - 0.02}]
    rect metal1 $x0 [expr {$py0 + 0.02}] $x1 [expr {$py0 + 0.07}]
    rect metal1 $x0 [expr {$pt - 0.07}] $x1 [expr {$pt - 0.02}]
}

# --- Wiring ----------------------------------------------------------------
# Sources c1, c3 to rails
foreach i {1 3} {
    set x0 [col $i]; set x1 [expr {$x0 + 0.16}]
    rect metal1 $x0 0 $x1 [expr {$ny1 - 0.07}]
    rect metal1 $x0 [expr {$py0 + 0.07}] $x1 $h
}
# Drains net1 (c0), X (c2)
foreach i {0 2} {
    set x0 [col $i]; set x1 [expr {$x0 + 0.16}]
    rect metal1 $x0 [expr {$ny1 - 0.07}] $x1 [expr {$py0 + 0.07}]
}

# G1 up to A's contact
set g1 [lindex $gx 0]
rect poly $g1 [expr {$ny0a - 0.18}] [expr {$g1 + 0.13}] 4.56
# Output gates G2a, G2b
foreach g [lrange $gx 1 2] {
    rect poly $g [expr {$ny0b - 0.18}] [expr {$g + 0.13}] [expr {$py1b + 0.18}]
}
# net1 to both output gates
rect poly   0.935   2.37 [expr {[lindex $gx 2] + 0.13}] 2.67   ;# Gat.b from G1
rect pc     1.005   2.44 1.165 2.60
rect metal1 [col 0] 2.39 1.165 2.65                          ;# from c0 (M1.c1 in y)

# Input pad, M1.b to VDD
rect poly   $ax0    4.26 [expr {$g1 + 0.13}] 4.56
rect pc     0.355   4.33 0.515 4.49
rect metal1 0.305   4.25 0.635 4.57                          ;# M1.d: 0.106 um2

# --- Ports and views -------------------------------------------------------
pin A metal1 0.305 4.25 0.635 4.57 1 signal "" input
pin X metal1 [col 2] [expr {$ny1 - 0.07}] [expr {[col 2] + 0.16}] [expr {$py0 + 0.07}] 2 signal "" output
row_cell_ports $w 3 4 5
row_cell_end buf_2 $w
quit -noprompt
