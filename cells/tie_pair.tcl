# ==========================================================================
# tie_pair.tcl   Cross-coupled tie pair of tiehi and tielo
# ==========================================================================
# Design: two cross-coupled transistors, so no gate sits on a rail (the kit's ties use
# four, with diode-connected devices):
#   MN: drain LO, gate HI, source VSS      MP: drain HI, gate LO, source VDD
# The only stable state is HI = VDD, LO = VSS: with both devices off, MN's leakage pulls
# LO down and MP's pulls HI up, which turns both on. tiehi exports HI, tielo exports LO.

# Pair in a 3-site cell
proc tie_pair {wn wp} {
    global tpl
    set h $tpl(row_h)
    # x: inv_1's columns
    set ax0 0.315; set ax1 1.125                   ;# Activ (Cnt.c)
    set lx0 0.385; set lx1 0.545                   ;# left Cont column
    set gx0 0.655; set gx1 0.785                   ;# GatPoly (Cnt.f, Gat.a)
    set rx0 0.895; set rx1 1.055                   ;# right Cont column
    # y: stack two poly contacts in the gap, each Cnt.e (0.14) from its Activ and Gat.b
    # apart, so py0 - ny1 = 0.92.
    set ny1 2.02; set ny0 [expr {$ny1 - $wn}]      ;# NMOS, W down from ny1
    set py0 2.94; set py1 [expr {$py0 + $wp}]      ;# PMOS, W up from py0
    # Inside the device bands
    if {$ny0 < $tpl(nmos_y0) || $py1 > $tpl(pmos_y1)} {
        isotap_fail "tie_pair: W $wn/$wp leaves the template's device band"
    }
    # Both diffusions
    rect ndiff $ax0 $ny0 $ax1 $ny1
    rect pdiff $ax0 $py0 $ax1 $py1
    # Diffusion contacts and rail straps
    rect ndc $lx0 [expr {$ny0 + 0.07}] $lx1 [expr {$ny1 - 0.07}]   ;# MN source, VSS
    rect ndc $rx0 [expr {$ny0 + 0.07}] $rx1 [expr {$ny1 - 0.07}]   ;# MN drain, LO
    rect pdc $lx0 [expr {$py0 + 0.07}] $lx1 [expr {$py1 - 0.07}]   ;# MP drain, HI
    rect pdc $rx0 [expr {$py0 + 0.07}] $rx1 [expr {$py1 - 0.07}]   ;# MP source, VDD
    rect metal1 $lx0 0 $lx1 [expr {$ny1 - 0.07}]                   ;# VSS strap
    rect metal1 $rx0 [expr {$py0 + 0.07}] $rx1 $h                  ;# VDD strap

    # MN's gate, left pad
    set nc0 [expr {$ny1 + 0.14}]; set nc1 [expr {$nc0 + 0.16}]
    rect poly $gx0 [expr {$ny0 - 0.18}] $gx1 [expr {$nc1 + 0.07}]
    rect poly $ax0 [expr {$nc0 - 0.07}] $gx1 [expr {$nc1 + 0.07}]
    rect pc $lx0 $nc0 $lx1 $nc1
    rect metal1 [expr {$lx0 - 0.05}] $nc0 [expr {$lx1 + 0.05}] $nc1   ;# M1.c1 on the sides
    # MP's gate, right pad
    set pc1 [expr {$py0 - 0.14}]; set pc0 [expr {$pc1 - 0.16}]
    rect poly $gx0 [expr {$pc0 - 0.07}] $gx1 [expr {$py1 + 0.18}]
    rect poly $gx0 [expr {$pc0 - 0.07}] $ax1 [expr {$pc1 + 0.07}]
    rect pc $rx0 $pc0 $rx1 $pc1
    rect metal1 [expr {$rx0 - 0.05}] $pc0 [expr {$rx1 + 0.05}] $pc1

    # HI: MP's drain, MN's gate
    rect metal1 $lx0 $nc0 $lx1 [expr {$py0 + 0.07}]
    # LO: MN's drain, MP's gate
    rect metal1 $rx0 [expr {$ny1 - 0.07}] $rx1 $pc1
    # Keep these keys: the cell scripts and the fault patches in tests/faults read them.
    return [dict create ny1 $ny1 py0 $py0 lx0 $lx0 lx1 $lx1 rx0 $rx0 rx1 $rx1 \
                nc0 $nc0 pc0 $pc0 pc1 $pc1]
}
