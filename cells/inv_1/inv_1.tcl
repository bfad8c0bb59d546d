# ==========================================================================
# inv_1.tcl   Inverter x1 layout
# ==========================================================================
# Design: the devices sit by the row's middle, so the output wire is short and both pins
# lie above pin_track_min, clear of the bias line.
source [file join [file dirname [info script]] .. common.tcl]
set w [row_cell_begin inv_1 3]
set h $tpl(row_h)
set r [expr {$tpl(rail_w) / 2.0}]

# --- Devices ---------------------------------------------------------------
# x: Cnt.c, Cnt.f, Gat.a
set ax0 0.315; set ax1 1.125          ;# Activ
set sx0 0.385; set sx1 0.545          ;# source Cont column
set gx0 0.655; set gx1 0.785          ;# GatPoly, L = 0.13
set dx0 0.895; set dx1 1.055          ;# drain Cont column
# y: sg13g2_inv_1's widths
set ny0 1.40; set ny1 2.14            ;# NMOS, W = 0.74
set py0 2.90; set py1 4.02            ;# PMOS, W = 1.12
# Inside the device bands
if {$ny0 < $tpl(nmos_y0) || $ny1 > $tpl(nmos_y1) || $py0 < $tpl(pmos_y0) || $py1 > $tpl(pmos_y1)} {
    isotap_fail "inv_1: a diffusion leaves the template's device band"
}

# Diffusions, gate, contacts
rect ndiff $ax0 $ny0 $ax1 $ny1
rect pdiff $ax0 $py0 $ax1 $py1
rect poly $gx0 [expr {$ny0 - 0.18}] $gx1 [expr {$py1 + 0.18}]    ;# Gat.c end caps
rect ndc $sx0 [expr {$ny0 + 0.07}] $sx1 [expr {$ny1 - 0.07}]
rect ndc $dx0 [expr {$ny0 + 0.07}] $dx1 [expr {$ny1 - 0.07}]
rect pdc $sx0 [expr {$py0 + 0.07}] $sx1 [expr {$py1 - 0.07}]
rect pdc $dx0 [expr {$py0 + 0.07}] $dx1 [expr {$py1 - 0.07}]

# --- Wiring ----------------------------------------------------------------
# Input pad, left of gate
rect poly 0.27 2.37 $gx0 2.67
rect pc 0.34 2.44 0.50 2.60
rect metal1 0.22 2.25 0.60 2.79

# Sources to rails
rect metal1 $sx0 0 $sx1 [expr {$ny0 + 0.07}]
rect metal1 $sx0 [expr {$py1 - 0.07}] $sx1 $h
# Drains to Y
rect metal1 $dx0 [expr {$ny1 - 0.07}] $dx1 [expr {$py0 + 0.07}]

# --- Ports and views -------------------------------------------------------
pin A metal1 0.22 2.25 0.60 2.79 1 signal "" input
pin Y metal1 $dx0 [expr {$ny1 - 0.07}] $dx1 [expr {$py0 + 0.07}] 2 signal "" output
row_cell_ports $w 3 4 5
row_cell_end inv_1 $w
quit -noprompt
