# ==========================================================================
# decap_pair.tcl   Gate-isolated decoupling capacitors behind a tie pair
# ==========================================================================
# Design: no gate on a rail. A cross-coupled pair, as in tie_pair.tcl, holds H at VDD and
# L at VSS, and the capacitors' gates hang on those nodes:
#   MN:  drain L, gate H, source VSS        MP:  drain H, gate L, source VDD
#   MNC: gate H, source and drain VSS       MPC: gate L, source and drain VDD
# NMOS gate leaks about six times more than PMOS gate per um2, so the PMOS band holds the
# capacitance: MP and MPC share one poly plate, MP in a row of its own under MPC. MN is a
# finger of the H poly, MNC a plate of it.

# Pair and capacitors in a row cell of width w
proc decap_pair {w mpc_l mnc_w mnc_l} {
    global tpl
    array set r [kit_rules {Act_b Gat_a Gat_b Gat_c Gat_d Cnt_a Cnt_c Cnt_d Cnt_e Cnt_f \
                            M1_b M1_c1 pSD_i}]
    set h $tpl(row_h)
    # Smallest contacted Activ, the W of MP and MN
    set wc [snap [expr {$r(Cnt_a) + 2 * $r(Cnt_c)}]]

    # --- Columns -------------------------------------------------------------
    # x: Activ Act.b/2 inside each side, so a neighbour that keeps the other half clears
    # it; each Cont column Cnt.c inside its Activ, the poly Cnt.f from the column.
    set ax0 [snap [expr {$r(Act_b) / 2.0}]]
    # Left Cont column: H, then VDD
    set lx0 [snap [expr {$ax0 + $r(Cnt_c)}]]
    set lx1 [snap [expr {$lx0 + $r(Cnt_a)}]]
    # L plate
    set gx0 [snap [expr {$lx1 + $r(Cnt_f)}]]
    set gx1 [snap [expr {$gx0 + $mpc_l}]]
    # Right Cont column: VSS, then VDD
    set rx0 [snap [expr {$gx1 + $r(Cnt_f)}]]
    set rx1 [snap [expr {$rx0 + $r(Cnt_a)}]]
    set ax1 [snap [expr {$rx1 + $r(Cnt_c)}]]
    # MN finger at the H poly's right edge, its drain column on the left
    set nx0 [snap [expr {$gx1 - $r(Gat_a)}]]
    set kx1 [snap [expr {$nx0 - $r(Cnt_f)}]]
    set kx0 [snap [expr {$kx1 - $r(Cnt_a)}]]
    # MNC plate, its left Cont column
    set cx0 [snap [expr {$gx1 - $mnc_l}]]
    set ex1 [snap [expr {$cx0 - $r(Cnt_f)}]]
    set ex0 [snap [expr {$ex1 - $r(Cnt_a)}]]
    # Inside the cell, clear of the H strap
    if {[expr {$ax1 + $ax0}] > $w} {
        isotap_fail "decap_pair: MPC L $mpc_l leaves the cell's width $w"
    }
    if {$mnc_l < $r(Gat_a) || $ex0 - $lx1 < $r(M1_b) || $ex0 - $r(Cnt_c) - $lx1 < $r(Cnt_e)} {
        isotap_fail "decap_pair: MNC L $mnc_l leaves no room beside the H pad"
    }

    # --- Rows ----------------------------------------------------------------
    # y: keep every PMOS gate pSD.i inside the band's pSD, whose top edge the flipped row's
    # NWell ties abut: a gate up to pmos_y1 grows pSD over them.
    set py0 $tpl(pmos_y0)
    set py1 [snap [expr {$py0 + $wc}]]                           ;# MP
    set cy0 [snap [expr {$py1 + $r(Act_b)}]]                     ;# MPC
    set cy1 [snap [expr {$tpl(psd_p_y1) - $r(pSD_i)}]]
    # L contact Cnt.e under MP
    set lc1 [snap [expr {$py0 - $r(Cnt_e)}]]
    set lc0 [snap [expr {$lc1 - $r(Cnt_a)}]]
    # MN's end cap Gat.b under the L pad
    set ny1 [snap [expr {$lc0 - $r(Cnt_d) - $r(Gat_b) - $r(Gat_c)}]]
    set ny0 [snap [expr {$ny1 - $wc}]]
    # H bar Gat.d under MN, MNC Gat.d under the bar
    set hb1 [snap [expr {$ny0 - $r(Gat_d)}]]
    set hb0 [snap [expr {$hb1 - $r(Cnt_a) - 2 * $r(Cnt_d)}]]
    set qy1 [snap [expr {$hb0 - $r(Gat_d)}]]
    set qy0 [snap [expr {$qy1 - $mnc_w}]]
    # Inside the device bands
    if {$cy1 > $tpl(pmos_y1) || $ny1 > $tpl(nmos_y1) || $cy1 <= $cy0} {
        isotap_fail "decap_pair: a diffusion leaves the template's device band"
    }
    if {$qy0 < $tpl(nmos_y0)} {
        isotap_fail "decap_pair: MNC W $mnc_w leaves the template's NMOS band"
    }

    # --- PMOS: MP and MPC ----------------------------------------------------
    # Diffusions
    rect pdiff $ax0 $cy0 $ax1 $cy1                                  ;# MPC
    rect pdiff $ax0 $py0 $ax1 $py1                                  ;# MP
    # L plate over both, Gat.c end caps
    rect poly $gx0 [snap [expr {$py0 - $r(Gat_c)}]] $gx1 [snap [expr {$cy1 + $r(Gat_c)}]]
    # L pad, Cnt.d round the contact
    rect poly [snap [expr {$kx0 - $r(Cnt_d)}]] [snap [expr {$lc0 - $r(Cnt_d)}]] \
        [snap [expr {$kx1 + $r(Cnt_d)}]] [snap [expr {$lc1 + $r(Cnt_d)}]]
    rect pc $kx0 $lc0 $kx1 $lc1
    # Diffusion contacts
    set c0 [snap [expr {$cy0 + $r(Cnt_c)}]]; set c1 [snap [expr {$cy1 - $r(Cnt_c)}]]
    set p0 [snap [expr {$py0 + $r(Cnt_c)}]]; set p1 [snap [expr {$py1 - $r(Cnt_c)}]]
    rect pdc $lx0 $c0 $lx1 $c1                                      ;# MPC, VDD
    rect pdc $rx0 $c0 $rx1 $c1                                      ;# MPC, VDD
    rect pdc $lx0 $p0 $lx1 $p1                                      ;# MP drain, H
    rect pdc $rx0 $p0 $rx1 $p1                                      ;# MP source, VDD
    # VDD straps, M1.c1 past each end contact
    rect metal1 $lx0 [snap [expr {$c0 - $r(M1_c1)}]] $lx1 $h
    rect metal1 $rx0 [snap [expr {$p0 - $r(M1_c1)}]] $rx1 $h

    # --- NMOS: MN and MNC ----------------------------------------------------
    # Diffusions
    rect ndiff [snap [expr {$kx0 - $r(Cnt_c)}]] $ny0 $ax1 $ny1      ;# MN
    rect ndiff [snap [expr {$ex0 - $r(Cnt_c)}]] $qy0 $ax1 $qy1      ;# MNC
    # H: pad and bar, MN's finger, MNC's plate
    rect poly [snap [expr {$lx0 - $r(Cnt_d)}]] $hb0 $gx1 $hb1
    rect poly $nx0 $hb1 $gx1 [snap [expr {$ny1 + $r(Gat_c)}]]
    rect poly $cx0 [snap [expr {$qy0 - $r(Gat_c)}]] $gx1 $hb0
    set h0 [snap [expr {$hb0 + $r(Cnt_d)}]]; set h1 [snap [expr {$hb1 - $r(Cnt_d)}]]
    rect pc $lx0 $h0 $lx1 $h1
    # Diffusion contacts
    set n0 [snap [expr {$ny0 + $r(Cnt_c)}]]; set n1 [snap [expr {$ny1 - $r(Cnt_c)}]]
    set q0 [snap [expr {$qy0 + $r(Cnt_c)}]]; set q1 [snap [expr {$qy1 - $r(Cnt_c)}]]
    rect ndc $kx0 $n0 $kx1 $n1                                      ;# MN drain, L
    rect ndc $rx0 $n0 $rx1 $n1                                      ;# MN source, VSS
    rect ndc $ex0 $q0 $ex1 $q1                                      ;# MNC, VSS
    rect ndc $rx0 $q0 $rx1 $q1                                      ;# MNC, VSS
    # VSS straps
    rect metal1 $rx0 0 $rx1 [snap [expr {$n1 + $r(M1_c1)}]]
    rect metal1 $ex0 0 $ex1 [snap [expr {$q1 + $r(M1_c1)}]]

    # --- Cross-coupling ------------------------------------------------------
    # H: MP's drain down to the H pad
    rect metal1 $lx0 [snap [expr {$h0 - $r(M1_c1)}]] $lx1 [snap [expr {$p1 + $r(M1_c1)}]]
    # L: MN's drain up to the L pad
    rect metal1 $kx0 [snap [expr {$n0 - $r(M1_c1)}]] $kx1 [snap [expr {$lc1 + $r(M1_c1)}]]
    # Gate W and L of each device
    return [dict create mp  [list $wc $mpc_l] \
                        mpc [list [snap [expr {$cy1 - $cy0}]] $mpc_l] \
                        mn  [list $wc $r(Gat_a)] \
                        mnc [list $mnc_w $mnc_l]]
}
