# ==========================================================================
# biasdecap.tcl   Bias-line decoupling layout, NMOS gate on BIAS
# ==========================================================================
# Design: one NMOS capacitor fills the NMOS band, its gate long along the row. The gate
# reaches the bias line through Cont, Metal1 and Via1; source, drain and body sit on VSS.
source [file join [file dirname [info script]] .. common.tcl]

# --- Kit rules -------------------------------------------------------------
array set rule [kit_rules {Act_b Gat_c Cnt_a Cnt_c Cnt_d Cnt_e Cnt_f M1_c1 V1_a V1_c1 pSD_j}]

# --- Frame -----------------------------------------------------------------
set w [row_cell_begin biasdecap 4]
set xm [snap [expr {$w / 2.0}]]

# --- Device ----------------------------------------------------------------
# x: Activ Act.b/2 inside each side, so a neighbour that keeps the other half clears it
set ax0 [snap [expr {$rule(Act_b) / 2.0}]]
set ax1 [snap [expr {$w - $ax0}]]
# Cont columns (Cnt.c), GatPoly Cnt.f from them
set sx0 [snap [expr {$ax0 + $rule(Cnt_c)}]]
set sx1 [snap [expr {$sx0 + $rule(Cnt_a)}]]
set dx1 [snap [expr {$ax1 - $rule(Cnt_c)}]]
set dx0 [snap [expr {$dx1 - $rule(Cnt_a)}]]
set gx0 [snap [expr {$sx1 + $rule(Cnt_f)}]]
set gx1 [snap [expr {$dx0 - $rule(Cnt_f)}]]
# y: start Activ pSD.j above the VSS band's pSD, not at nmos_y0: the whole Activ width is
# gate, and pSD.j holds pSD 0.30 from an NFET gate. Its top is the band's.
set ny0 [snap [expr {$tpl(psd_vss_y1) + $rule(pSD_j)}]]
set ny1 [snap $tpl(nmos_y1)]
# Inside the device band
if {$ny0 < $tpl(nmos_y0) || $ny1 > $tpl(nmos_y1) || $gx1 <= $gx0} {
    isotap_fail "biasdecap: the device leaves the template's NMOS band"
}

# Diffusion, gate, contacts
rect ndiff $ax0 $ny0 $ax1 $ny1
rect poly $gx0 [snap [expr {$ny0 - $rule(Gat_c)}]] $gx1 $ny1             ;# Gat.c end cap
rect ndc $sx0 [snap [expr {$ny0 + $rule(Cnt_c)}]] $sx1 [snap [expr {$ny1 - $rule(Cnt_c)}]]
rect ndc $dx0 [snap [expr {$ny0 + $rule(Cnt_c)}]] $dx1 [snap [expr {$ny1 - $rule(Cnt_c)}]]

# --- Wiring ----------------------------------------------------------------
# Source and drain to VSS, M1.c1 past each column's top
set mt [snap [expr {$ny1 - $rule(Cnt_c) + $rule(M1_c1)}]]
rect metal1 $sx0 0 $sx1 $mt
rect metal1 $dx0 0 $dx1 $mt

# Gate contact Cnt.e above Activ, GatPoly Cnt.d round it
set gc0 [snap [expr {$ny1 + $rule(Cnt_e)}]]
set gc1 [snap [expr {$gc0 + $rule(Cnt_a)}]]
set c   [snap [expr {$rule(Cnt_a) / 2.0}]]
rect poly $gx0 $ny1 $gx1 [snap [expr {$gc1 + $rule(Cnt_d)}]]
rect pc [snap [expr {$xm - $c}]] $gc0 [snap [expr {$xm + $c}]] $gc1

# Via1 on the bias line. Paint it V1.a plus Magic's 0.005 border on each side: Magic
# writes one V1.a cut inside, as in biasend.
set y $tpl(bias_y)
set v [snap [expr {$rule(V1_a) / 2.0 + 0.005}]]
rect via1 [snap [expr {$xm - $v}]] [snap [expr {$y - $v}]] [snap [expr {$xm + $v}]] [snap [expr {$y + $v}]]
# Gate strap, Via1 up to the gate contact: V1.c1 round the cut, M1.c1 past the contact
set m [snap [expr {$rule(V1_a) / 2.0 + $rule(V1_c1)}]]
rect metal1 [snap [expr {$xm - $m}]] [snap [expr {$y - $m}]] [snap [expr {$xm + $m}]] \
    [snap [expr {$gc1 + $rule(M1_c1)}]]

# --- Ports and views -------------------------------------------------------
row_cell_ports $w 1 2 3
row_cell_end biasdecap $w
quit -noprompt
