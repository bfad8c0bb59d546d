# ==========================================================================
# antenna.tcl   Antenna diode cells in one, two or three fingers
# ==========================================================================
# Design: a dantenna (N+ in the substrate, under the NWell) and a dpantenna (P+ in the
# NWell) on pin A, each of the same junction area in every form, split into fingers of
# equal width, one diffusion a finger. Each finger pair shares one Metal1 column from the
# N+ contacts to the P+ contacts; a bar between the diodes joins the columns and is pin A.
# The cell ties its own NWell and substrate under the rails, as tap does: a diode's well
# or substrate terminal is no MOS body, so nothing else ties it.

# --- Diode geometry --------------------------------------------------------
# Summed finger width and height of each diode, the same in every form
set antenna(width)    0.96
set antenna(height)   1.60
# y: N+ diode and P+ diode bottoms
set antenna(ny0)      0.50
set antenna(py0)      2.94
# y: pin bar, over the two Metal1 tracks between the diodes
set antenna(bar_y0)   2.28
set antenna(bar_y1)   2.76

# --- Drawing ---------------------------------------------------------------
# Antenna cell of the given sites and fingers
proc antenna_cell {name sites fingers} {
    global tpl antenna kit_grid
    array set r [kit_rules {Act_a Act_b Cnt_a Cnt_c M1_a M1_b M1_c1 NW_c NW_d}]
    set w [row_cell_begin $name $sites]
    row_ties $w

    # --- Fingers -------------------------------------------------------------
    if {![string is integer -strict $fingers] || $fingers < 1} {
        isotap_fail "$name: bad finger count '$fingers'"
    }
    set fw [snap [expr {$antenna(width) / $fingers}]]
    if {abs($fw * $fingers - $antenna(width)) > 1e-9} {
        isotap_fail "$name: $antenna(width) um does not split into $fingers fingers on the grid"
    }
    # Room for one Cont column a finger (Cnt.a, Cnt.c)
    if {$fw < $r(Cnt_a) + 2 * $r(Cnt_c) || $fw < $r(Act_a)} {
        isotap_fail "$name: finger $fw um is too narrow for a Cont column"
    }
    set span [expr {$fingers * $fw + ($fingers - 1) * $r(Act_b)}]
    set x0 [snap [expr {round(($w - $span) / 2.0 / $kit_grid) * $kit_grid}]]
    if {$x0 < $r(Act_b) / 2.0} {
        isotap_fail "$name: $fingers fingers of $fw um leave no Act.b margin in $sites sites"
    }
    # y bands inside the template's device bands
    set ny0 $antenna(ny0); set ny1 [snap [expr {$ny0 + $antenna(height)}]]
    set py0 $antenna(py0); set py1 [snap [expr {$py0 + $antenna(height)}]]
    if {$ny0 < $tpl(nmos_y0) || $ny1 > $tpl(nmos_y1) || $py0 < $tpl(pmos_y0) || $py1 > $tpl(pmos_y1)} {
        isotap_fail "$name: a diode leaves the template's device band"
    }
    # NWell edge: N+ outside by NW.d, P+ inside by NW.c
    if {$tpl(nwell_y0) - $ny1 < $r(NW_d) || $py0 - $tpl(nwell_y0) < $r(NW_c)} {
        isotap_fail "$name: a diode is too near the NWell edge"
    }

    # --- Diodes and columns --------------------------------------------------
    set columns {}
    for {set i 0} {$i < $fingers} {incr i} {
        set fx0 [snap [expr {$x0 + $i * ($fw + $r(Act_b))}]]
        set fx1 [snap [expr {$fx0 + $fw}]]
        set cx0 [snap [expr {($fx0 + $fx1 - $r(Cnt_a)) / 2.0}]]
        set cx1 [snap [expr {$cx0 + $r(Cnt_a)}]]
        # N+ and P+ fingers
        rect ndiode $fx0 $ny0 $fx1 $ny1
        rect pdiode $fx0 $py0 $fx1 $py1
        # Cont columns, Cnt.c inside each finger
        rect ndic $cx0 [snap [expr {$ny0 + $r(Cnt_c)}]] $cx1 [snap [expr {$ny1 - $r(Cnt_c)}]]
        rect pdic $cx0 [snap [expr {$py0 + $r(Cnt_c)}]] $cx1 [snap [expr {$py1 - $r(Cnt_c)}]]
        # Metal1 column, M1.c1 past the end cuts
        rect metal1 $cx0 [snap [expr {$ny0 + $r(Cnt_c) - $r(M1_c1)}]] \
                    $cx1 [snap [expr {$py1 - $r(Cnt_c) + $r(M1_c1)}]]
        lappend columns $cx0 $cx1
    }
    # Column ends clear of the rails (M1.b)
    set rail [expr {$tpl(rail_w) / 2.0}]
    if {$ny0 + $r(Cnt_c) - $r(M1_c1) - $rail < $r(M1_b) ||
        $tpl(row_h) - $rail - ($py1 - $r(Cnt_c) + $r(M1_c1)) < $r(M1_b)} {
        isotap_fail "$name: a Metal1 column is too near a rail"
    }

    # --- Pin bar -------------------------------------------------------------
    # Keep the bar at least a site wide, so that a Via1 on a Metal2 track lands inside it.
    set bx0 [lindex $columns 0]
    set bx1 [lindex $columns end]
    set mid [expr {($bx0 + $bx1) / 2.0}]
    if {$bx1 - $bx0 < $tpl(site_w)} {
        set bx0 [snap [expr {$mid - $tpl(site_w) / 2.0}]]
        set bx1 [snap [expr {$mid + $tpl(site_w) / 2.0}]]
    }
    if {$antenna(bar_y0) < $tpl(pin_track_min) - $r(M1_a) / 2.0} {
        isotap_fail "$name: the pin bar lies below pin_track_min"
    }
    rect metal1 $bx0 $antenna(bar_y0) $bx1 $antenna(bar_y1)

    # --- Ports and views -----------------------------------------------------
    pin A metal1 $bx0 $antenna(bar_y0) $bx1 $antenna(bar_y1) 1 signal "" input
    row_cell_ports $w 2 3 4
    # Magic's lef write gives A its ANTENNADIFFAREA, both diodes' diffusion.
    row_cell_end $name $w {CORE ANTENNACELL}
}
