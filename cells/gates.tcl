# ==========================================================================
# gates.tcl   Contact columns, gate pads and two-input gates
# ==========================================================================
# Design: nand2_1 and nor2_1 draw one two-input gate on three contact columns c0..c2
# with straight gates between them, the left input on gate gl, the right on gr:
#   nand2  NMOS  VSS | gl | x     | gr | Y        PMOS  VDD | gl | Y     | gr | VDD
#   nor2   NMOS  VSS | gl | Y     | gr | VSS      PMOS  VDD | gl | x     | gr | Y
# Y's strap runs straight through c1, over the uncontacted series node, and turns
# under the NMOS (nand2) or over the PMOS (nor2) to c2, so both input pads sit in the
# gap between the devices, one each side of the strap.

# --- Device rows -----------------------------------------------------------
# inv_1's rows and widths (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1)
set gate_rows(ny1)  2.14                ;# NMOS Activ top
set gate_rows(wn)   0.74                ;# NMOS W
set gate_rows(py0)  2.90                ;# PMOS Activ bottom
set gate_rows(wp)   1.12                ;# PMOS W

# --- Drawing ---------------------------------------------------------------
# Rule values of the procs below
proc gate_rules {} {
    return [kit_rules {Act_b Act_c Cnt_a Cnt_c Cnt_d Cnt_e Cnt_f Gat_a Gat_b Gat_c Gat_d \
                       M1_a M1_b M1_c1}]
}

# Diffusion contact column on a device of diffusion y0..y1; returns its Metal1 y span
proc contact_column {type x y0 y1} {
    array set r [gate_rules]
    set x1 [snap [expr {$x + $r(Cnt_a)}]]
    set c0 [snap [expr {$y0 + $r(Cnt_c)}]]
    set c1 [snap [expr {$y1 - $r(Cnt_c)}]]
    rect $type $x $c0 $x1 $c1
    # Extend Metal1 M1_c1 past both ends: Magic centres the cuts in the column, and the
    # endcap then holds at any height.
    set m0 [snap [expr {$c0 - $r(M1_c1)}]]
    set m1 [snap [expr {$c1 + $r(M1_c1)}]]
    rect metal1 $x $m0 $x1 $m1
    return [list $m0 $m1]
}

# Cont on GatPoly, lower-left corner x y; returns the poly pad
proc poly_contact {x y} {
    array set r [gate_rules]
    set x1 [snap [expr {$x + $r(Cnt_a)}]]
    set y1 [snap [expr {$y + $r(Cnt_a)}]]
    set pad [list [snap [expr {$x - $r(Cnt_d)}]] [snap [expr {$y - $r(Cnt_d)}]] \
                  [snap [expr {$x1 + $r(Cnt_d)}]] [snap [expr {$y1 + $r(Cnt_d)}]]]
    rect poly {*}$pad
    rect pc $x $y $x1 $y1
    return $pad
}

# --- Two-input gate --------------------------------------------------------
# nand or nor with its middle column c1 at x; returns the pin rectangles left, right, Y
proc gate2 {kind x} {
    global tpl gate_rows
    if {$kind ni {nand nor}} {isotap_fail "gate2: kind '$kind' is not nand or nor"}
    array set r [gate_rules]
    set h $tpl(row_h)

    # --- Columns -------------------------------------------------------------
    # x: Cont columns and gates 0.51 apart (Cnt_a + 2 Cnt_f + Gat_a)
    set pitch [snap [expr {$r(Cnt_a) + 2 * $r(Cnt_f) + $r(Gat_a)}]]
    set c1 [snap $x]
    set c0 [snap [expr {$c1 - $pitch}]]
    set c2 [snap [expr {$c1 + $pitch}]]
    set gl [snap [expr {$c0 + $r(Cnt_a) + $r(Cnt_f)}]]
    set gr [snap [expr {$c1 + $r(Cnt_a) + $r(Cnt_f)}]]
    set ax0 [snap [expr {$c0 - $r(Cnt_c)}]]
    set ax1 [snap [expr {$c2 + $r(Cnt_a) + $r(Cnt_c)}]]
    # y: the device rows
    set ny1 $gate_rows(ny1); set ny0 [snap [expr {$ny1 - $gate_rows(wn)}]]
    set py0 $gate_rows(py0); set py1 [snap [expr {$py0 + $gate_rows(wp)}]]
    if {$ny0 < $tpl(nmos_y0) || $py1 > $tpl(pmos_y1)} {
        isotap_fail "gate2: a diffusion leaves the template's device band"
    }

    # --- Devices -------------------------------------------------------------
    rect ndiff $ax0 $ny0 $ax1 $ny1
    rect pdiff $ax0 $py0 $ax1 $py1
    # Gates, Gat_c end caps
    foreach g [list $gl $gr] {
        rect poly $g [snap [expr {$ny0 - $r(Gat_c)}]] [snap [expr {$g + $r(Gat_a)}]] \
            [snap [expr {$py1 + $r(Gat_c)}]]
    }
    # Contact columns: none on the series node
    if {$kind eq "nand"} {
        set ncols [list $c0 $c2]; set pcols [list $c0 $c1 $c2]
    } else {
        set ncols [list $c0 $c1 $c2]; set pcols [list $c0 $c2]
    }
    foreach c $ncols {lassign [contact_column ndc $c $ny0 $ny1] nm0 nm1}
    foreach c $pcols {lassign [contact_column pdc $c $py0 $py1] pm0 pm1}

    # --- Wiring --------------------------------------------------------------
    set m $r(M1_a)                                         ;# strap width
    set c0m [snap [expr {$c0 + $m}]]
    set c1m [snap [expr {$c1 + $m}]]
    set c2m [snap [expr {$c2 + $m}]]
    if {$kind eq "nand"} {
        # Sources to rails: VSS c0, VDD c0 and c2
        rect metal1 $c0 0 $c0m $nm1
        rect metal1 $c0 $pm0 $c0m $h
        rect metal1 $c2 $pm0 $c2m $h
        # Y: c1 down over the series node, under the NMOS to c2
        set yr0 [snap [expr {$nm0 - $m}]]
        set ystrap [list $c1 $yr0 $c1m $pm1]
        rect metal1 {*}$ystrap
        rect metal1 $c1 $yr0 $c2m $nm0
    } else {
        # Sources to rails: VSS c0 and c2, VDD c0
        rect metal1 $c0 0 $c0m $nm1
        rect metal1 $c2 0 $c2m $nm1
        rect metal1 $c0 $pm0 $c0m $h
        # Y: c1 up over the series node, over the PMOS to c2
        set yr1 [snap [expr {$pm1 + $m}]]
        set ystrap [list $c1 $nm0 $c1m $yr1]
        rect metal1 {*}$ystrap
        rect metal1 $c1 $pm1 $c2m $yr1
    }

    # --- Input pads ----------------------------------------------------------
    # Cont over c0 and c2, mid-gap; each pad's Metal1 one site wide, so that a Metal2 track
    # crosses it, and M1_b clear of the Y strap.
    set pcy [snap [expr {($ny1 + $py0 - $r(Cnt_a)) / 2.0}]]
    if {$pcy - $ny1 < $r(Cnt_e) || $py0 - $pcy - $r(Cnt_a) < $r(Cnt_e)} {
        isotap_fail "gate2: no room for the input contacts between the device rows"
    }
    set my0 [snap [expr {$nm1 + $r(M1_b)}]]
    set my1 [snap [expr {$pm0 - $r(M1_b)}]]
    # Left pad to gl, right pad to gr
    lassign [poly_contact $c0 $pcy] x0 y0 x1 y1
    rect poly $x0 $y0 [snap [expr {$gl + $r(Gat_a)}]] $y1
    lassign [poly_contact $c2 $pcy] x0 y0 x1 y1
    rect poly $gr $y0 $x1 $y1
    set lx1 [snap [expr {$c1 - $r(M1_b)}]]
    set rx0 [snap [expr {$c1m + $r(M1_b)}]]
    set left  [list [snap [expr {$lx1 - $tpl(site_w)}]] $my0 $lx1 $my1]
    set right [list $rx0 $my0 [snap [expr {$rx0 + $tpl(site_w)}]] $my1]
    rect metal1 {*}$left
    rect metal1 {*}$right
    return [dict create left $left right $right Y $ystrap]
}

# --- Two-input gate cell ---------------------------------------------------
# Cell NAME of gate KIND in the kit's four sites, its middle column at the centre; pin A on
# the side A_SIDE (left or right) of the gate, B on the other
proc gate2_cell {name kind a_side} {
    if {$a_side ni {left right}} {isotap_fail "$name: A side '$a_side' is not left or right"}
    set b_side [expr {$a_side eq "left" ? "right" : "left"}]
    set w [row_cell_begin $name 4]
    set g [gate2 $kind [snap [expr {($w - [dict get [gate_rules] Cnt_a]) / 2.0}]]]
    pin A metal1 {*}[dict get $g $a_side] 1 signal "" input
    pin B metal1 {*}[dict get $g $b_side] 2 signal "" input
    pin Y metal1 {*}[dict get $g Y] 3 signal "" output
    row_cell_ports $w 4 5 6
    row_cell_end $name $w
}
