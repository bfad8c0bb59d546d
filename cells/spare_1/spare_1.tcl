# ==========================================================================
# spare_1.tcl   Spare nand2, nor2 and inverter on a tie-low
# ==========================================================================
# Design: the tie-low pair of tie_pair.tcl (MN_TIE, MP_TIE), a nand2, a nor2 and an
# inverter, each input on a straight GatPoly of its own, rail columns shared between
# neighbours, two diffusions a type:
#   NMOS  VSS | nor B | nor_y | nor A | VSS | nand B | nand_x | nand A | nand_y ]
#                                                 [ LO | MN_TIE (HI) | VSS | inv | inv_y
#   PMOS  nor_y | nor B | nor_x | nor A | VDD | nand B | nand_y | nand A | VDD ]
#                                           [ HI | MP_TIE (LO) | VDD | inv | inv_y
# The gap between the rows holds three Metal1 rows. Each input has a poly Cont and a
# pad, one Via1 landing, in the upper or lower row; one Metal1 link joins the pad to
# the LO strap in the middle row, and a metal fix erases it:
#   upper row   nor B, nor A pads       nand_y bar, HI
#   middle row  LO strap, MP_TIE's gate Cont
#   lower row   nand B, nand A, inv pads
# nor_y rises at the cell's left end and inv_y at its right end, each on a landing;
# nand_y crosses under the strap on a GatPoly column beside nand A, and its bar in the
# upper row is its landing. MN_TIE's gate (HI) passes the strap to its Cont in the upper
# row, so the two tie gates stand Gat_a + Gat_b apart.
# Ten sites. Four nets of each type end a chain of devices (NMOS VSS, nand_y, inv_y, LO;
# PMOS VDD, nor_y, inv_y, HI), so each row breaks once; with four steps of the contact
# pitch and the tie gates' offset the rows span 4.18 um of Activ, and nine sites hold
# 4.11 um within Act_b/2 of the sides.
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. gates.tcl]
set w [row_cell_begin spare_1 10]
set h $tpl(row_h)
array set r [gate_rules]
array set r [kit_rules {pSD_i pSD_j V1_a V1_c1}]
set m    $r(M1_a)                                          ;# strap width
set land [snap [expr {$r(V1_a) + 2 * $r(V1_c1)}]]          ;# Via1 landing, V1_c1 round

# Distance from a to b, on the grid
proc apart {a b} {return [snap [expr {$b - $a}]]}

# --- Rows ------------------------------------------------------------------
# Devices to the bands' ends, for the widest gap
set tie_wn 0.88                                            ;# MN_TIE W
set tie_wp 0.50                                            ;# MP_TIE W
set ny0 [snap [expr {$tpl(psd_vss_y1) + $r(pSD_j) + $r(Gat_c)}]]
set ny1 [snap [expr {$ny0 + $gate_rows(wn)}]]              ;# logic NMOS top
set qt1 [snap [expr {$ny0 + $tie_wn}]]                     ;# MN_TIE top
set py1 [snap [expr {$tpl(psd_p_y1) - $r(pSD_i) - $r(Gat_c)}]]
set py0 [snap [expr {$py1 - $gate_rows(wp)}]]
set pt1 [snap [expr {$py0 + $tie_wp}]]                     ;# MP_TIE top
if {$ny0 < $tpl(nmos_y0) || $qt1 > $tpl(nmos_y1) || $py0 < $tpl(pmos_y0) ||
    $py1 > $tpl(pmos_y1)} {
    isotap_fail "spare_1: a diffusion leaves the template's device band"
}

# Gap rows: lower pads, LO strap, upper pads
set nm1    [snap [expr {$ny1 - $r(Cnt_c) + $r(M1_c1)}]]    ;# NMOS columns' top
set pm0    [snap [expr {$py0 + $r(Cnt_c) - $r(M1_c1)}]]    ;# PMOS columns' bottom
set lower0 [snap [expr {$nm1 + $r(M1_b)}]]
set upper1 [snap [expr {$pm0 - $r(M1_b)}]]
set free   [expr {$upper1 - $lower0 - 2 * $r(M1_b)}]
# Round the pad height to an even number of grid steps, so that a centred Cont stays on
# the grid; the strap takes the rest.
set pad_h  [snap [expr {2 * $kit_grid * floor(($free - $land) / (4 * $kit_grid))}]]
set lower1 [snap [expr {$lower0 + $pad_h}]]
set strap0 [snap [expr {$lower1 + $r(M1_b)}]]
set upper0 [snap [expr {$upper1 - $pad_h}]]
set strap1 [snap [expr {$upper0 - $r(M1_b)}]]
if {$pad_h < $land || [apart $strap0 $strap1] < $land || $strap0 < $tpl(pin_track_min)} {
    isotap_fail "spare_1: the gap holds no Via1 landing in each row above the pin track"
}
# Cont rows, centred
set lower_c [snap [expr {$lower0 + ($pad_h - $r(Cnt_a)) / 2.0}]]
set strap_c [snap [expr {($strap0 + $strap1 - $r(Cnt_a)) / 2.0}]]
set upper_c [snap [expr {$upper0 + ($pad_h - $r(Cnt_a)) / 2.0}]]
if {[apart $qt1 $lower_c] < $r(Cnt_e) ||
    [apart [snap [expr {$upper_c + $r(Cnt_a)}]] $py0] < $r(Cnt_e)} {
    isotap_fail "spare_1: a poly Cont comes within Cnt_e of a diffusion"
}

# --- Gates -----------------------------------------------------------------
# x steps: over a Cont column, over a break, the tie gates' offset
set end   [snap [expr {$r(Cnt_c) + $r(Cnt_a) + $r(Cnt_f)}]] ;# Activ end to gate
set pitch [snap [expr {$r(Gat_a) + 2 * $r(Cnt_f) + $r(Cnt_a)}]]
set brk   [snap [expr {$r(Gat_a) + 2 * ($r(Cnt_f) + $r(Cnt_a) + $r(Cnt_c)) + $r(Act_b)}]]
set offs  [snap [expr {$r(Gat_a) + $r(Gat_b)}]]
set steps [list $pitch $pitch $pitch $brk $offs $pitch]
set names {nor_b nor_a nand_b nand_a tie_p tie_n inv}
# Row span, centred
set span [snap [expr {$end + [tcl::mathop::+ {*}$steps] + $r(Gat_a) + $end}]]
set ax0  [snap [expr {($w - $span) / 2.0}]]
if {$ax0 < [snap [expr {$r(Act_b) / 2.0}]]} {
    isotap_fail "spare_1: $span um of diffusion leave no Act_b/2 at the cell's sides"
}
set x [snap [expr {$ax0 + $end}]]
foreach name $names s [concat $steps 0] {
    set g($name) $x
    set x [snap [expr {$x + $s}]]
}

# Cont columns, Cnt_f beside a gate
proc right_of {name} {global g r; return [snap [expr {$g($name) + $r(Gat_a) + $r(Cnt_f)}]]}
proc left_of  {name} {global g r; return [snap [expr {$g($name) - $r(Cnt_f) - $r(Cnt_a)}]]}
set cn(vss_l)   [left_of nor_b]
set cn(nor_y)   [right_of nor_b]
set cn(vss_m)   [right_of nor_a]
set cn(nand_y)  [right_of nand_a]
set cn(lo)      [left_of tie_n]
set cn(vss_r)   [right_of tie_n]
set cn(inv_y)   [right_of inv]
set cp(nor_y)   [left_of nor_b]
set cp(vdd_m)   [right_of nor_a]
set cp(nand_y)  [right_of nand_b]
set cp(vdd_r)   [right_of nand_a]
set cp(hi)      [left_of tie_p]
set cp(vdd_inv) [left_of inv]
set cp(inv_y)   [right_of inv]

# --- Diffusions ------------------------------------------------------------
# Activ Cnt_c past a column
proc act_start {x} {global r; return [snap [expr {$x - $r(Cnt_c)}]]}
proc act_end   {x} {global r; return [snap [expr {$x + $r(Cnt_a) + $r(Cnt_c)}]]}
rect ndiff [act_start $cn(vss_l)] $ny0 [act_end $cn(nand_y)] $ny1
rect pdiff [act_start $cp(nor_y)] $py0 [act_end $cp(vdd_r)] $py1
# Second diffusions: the tie device's W to Act_c past its gate, then the inverter's
set nstep [snap [expr {$g(tie_n) + $r(Gat_a) + $r(Act_c)}]]
set pstep [snap [expr {$g(tie_p) + $r(Gat_a) + $r(Act_c)}]]
rect ndiff [act_start $cn(lo)] $ny0 $nstep $qt1
rect ndiff $nstep $ny0 [act_end $cn(inv_y)] $ny1
rect pdiff [act_start $cp(hi)] $py0 $pstep $pt1
rect pdiff $pstep $py0 [act_end $cp(inv_y)] $py1
if {[apart [act_end $cn(nand_y)] [act_start $cn(lo)]] < $r(Act_b) ||
    [apart [act_end $cp(vdd_r)] [act_start $cp(hi)]] < $r(Act_b)} {
    isotap_fail "spare_1: the two diffusions of a row come within Act_b"
}
if {[apart $nstep $g(inv)] < $r(Gat_d) || [apart $pstep $g(inv)] < $r(Gat_d) ||
    $pstep > [act_start $cp(vdd_inv)]} {
    isotap_fail "spare_1: a diffusion step comes within Gat_d of the inverter's gate"
}

# --- Contact columns -------------------------------------------------------
foreach c {vss_l nor_y vss_m nand_y vss_r inv_y} {
    lassign [contact_column ndc $cn($c) $ny0 $ny1] nm0 nm1
}
foreach c {nor_y vdd_m nand_y vdd_r vdd_inv inv_y} {
    lassign [contact_column pdc $cp($c) $py0 $py1] pm0 pm1
}
lassign [contact_column pdc $cp(hi) $py0 $pt1] hm0 hm1
# Start LO's drain Cont above the bias line, so that no LO Metal1 lies under it.
set bias_top [snap [expr {$tpl(bias_y) + $tpl(bias_w) / 2.0}]]
set lo_y0    [snap [expr {$bias_top - $r(Cnt_c) + $r(M1_c1)}]]
lassign [contact_column ndc $cn(lo) $lo_y0 $qt1] lm0 lm1

# --- GatPoly ---------------------------------------------------------------
# Inputs straight through both rows, Gat_c end caps
set poly0 [snap [expr {$ny0 - $r(Gat_c)}]]
set poly1 [snap [expr {$py1 + $r(Gat_c)}]]
foreach name {nor_b nor_a nand_b nand_a inv} {
    rect poly $g($name) $poly0 [snap [expr {$g($name) + $r(Gat_a)}]] $poly1
}
# MP_TIE's gate (LO): down to a Cont in the strap, flush with its right edge
set lo_cx [snap [expr {$g(tie_p) + $r(Gat_a) - $r(Cnt_d) - $r(Cnt_a)}]]
lassign [poly_contact $lo_cx $strap_c] lo_pad0
rect poly $g(tie_p) [snap [expr {$strap_c - $r(Cnt_d)}]] [snap [expr {$g(tie_p) + $r(Gat_a)}]] \
    [snap [expr {$pt1 + $r(Gat_c)}]]
# MN_TIE's gate (HI): past the strap to a Cont in the upper row, flush with its left edge
set hi_cx [snap [expr {$g(tie_n) + $r(Cnt_d)}]]
lassign [poly_contact $hi_cx $upper_c] - - - hi_pad1
rect poly $g(tie_n) $poly0 [snap [expr {$g(tie_n) + $r(Gat_a)}]] $hi_pad1
# nand_y's GatPoly column: a Cont in each pad row, Gat_b right of nand A
set cross_x  [snap [expr {$g(nand_a) + $r(Gat_a) + $r(Gat_b) + $r(Cnt_d)}]]
set cross_x1 [snap [expr {$cross_x + $r(Cnt_a)}]]
lassign [poly_contact $cross_x $lower_c] cross0 cross1
lassign [poly_contact $cross_x $upper_c] - - cross2 cross3
rect poly $cross0 $cross1 $cross2 $cross3
if {[apart $cross2 $lo_pad0] < $r(Gat_b) || [apart $cross_x1 $cp(hi)] < $r(M1_b)} {
    isotap_fail "spare_1: nand_y's GatPoly column comes too near the tie"
}

# --- Input pads ------------------------------------------------------------
# Pad one landing wide and the row high, its Cont flush with a side
proc input_pad {name cx cy x0 y0} {
    global g r pad cont pad_h land
    lassign [poly_contact $cx $cy] px0 - px1 -
    if {$px1 < $g($name) || $px0 > [snap [expr {$g($name) + $r(Gat_a)}]]} {
        isotap_fail "spare_1: input $name's poly Cont misses its gate"
    }
    set pad($name) [list $x0 $y0 [snap [expr {$x0 + $land}]] [snap [expr {$y0 + $pad_h}]]]
    set cont($name) $cx
    rect metal1 {*}$pad($name)
}
# Upper row, rightwards from nor_y
set x [snap [expr {$cp(nor_y) + $m + $r(M1_b)}]]
input_pad nor_b $x $upper_c $x $upper0
set x [snap [expr {max($cont(nor_b) + $r(Cnt_a) + 2 * $r(Cnt_d) + $r(Gat_b),
                       [lindex $pad(nor_b) 2] + $r(M1_b))}]]
input_pad nor_a $x $upper_c $x $upper0
# Lower row, leftwards from nand_y; inv left of inv_y
set x [snap [expr {$cn(nand_y) - $r(M1_b) - $land}]]
input_pad nand_a [snap [expr {$x + $land - $r(Cnt_a)}]] $lower_c $x $lower0
set x [snap [expr {min($cont(nand_a) - $r(Cnt_a) - 2 * $r(Cnt_d) - $r(Gat_b),
                       [lindex $pad(nand_a) 0] - $r(M1_b) - $r(Cnt_a))}]]
input_pad nand_b $x $lower_c [snap [expr {$x + $r(Cnt_a) - $land}]] $lower0
set x [snap [expr {$cn(inv_y) - $r(M1_b) - $land}]]
input_pad inv [snap [expr {$x + $land - $r(Cnt_a)}]] $lower_c $x $lower0

# --- Wiring ----------------------------------------------------------------
# Rail straps
foreach c {vss_l vss_m vss_r} {rect metal1 $cn($c) 0 [snap [expr {$cn($c) + $m}]] $nm1}
foreach c {vdd_m vdd_r vdd_inv} {rect metal1 $cp($c) $pm0 [snap [expr {$cp($c) + $m}]] $h}

# nor_y: NMOS column up, left in the lower row, up the left end on a landing
set nor_run  [snap [expr {$lower0 + $m}]]
set nor_edge [snap [expr {$cp(nor_y) + $m}]]
rect metal1 $cn(nor_y) $nm1 [snap [expr {$cn(nor_y) + $m}]] $nor_run
rect metal1 $cp(nor_y) $lower0 [snap [expr {$cn(nor_y) + $m}]] $nor_run
rect metal1 [snap [expr {$nor_edge - $land}]] $lower0 $nor_edge $pm0

# nand_y: NMOS column to the lower Cont, upper Cont to the PMOS column
rect metal1 $cn(nand_y) $nm1 [snap [expr {$cn(nand_y) + $m}]] $lower0
rect metal1 $cn(nand_y) $lower0 $cross_x1 $lower1
rect metal1 $cp(nand_y) $upper0 $cross_x1 $upper1
rect metal1 $cp(nand_y) $upper1 [snap [expr {$cp(nand_y) + $m}]] $pm0

# inv_y: one straight strap, widened right to a landing
rect metal1 $cn(inv_y) $nm1 [snap [expr {$cn(inv_y) + $m}]] $pm0
rect metal1 $cn(inv_y) $lower0 [snap [expr {$cn(inv_y) + $land}]] $upper1

# HI: MP_TIE's drain down to MN_TIE's gate Cont
set hi_y1 [snap [expr {$upper_c + $r(Cnt_a)}]]
rect metal1 $cp(hi) $upper_c [snap [expr {$hi_cx + $r(Cnt_a) + $r(M1_c1)}]] $hi_y1
rect metal1 $cp(hi) $upper_c [snap [expr {$cp(hi) + $m}]] $hm0

# LO strap between nor_y and inv_y, MN_TIE's drain up to it
set lo [list [snap [expr {$nor_edge + $r(M1_b)}]] $strap0 \
             [snap [expr {$cn(inv_y) - $r(M1_b)}]] $strap1]
rect metal1 {*}$lo
rect metal1 $cn(lo) $lm1 [snap [expr {$cn(lo) + $m}]] $strap0

# Links, pad to strap; a metal fix erases one.
foreach name {nor_b nor_a nand_b nand_a inv} {
    lassign $pad($name) x0 y0 x1 y1
    set lx0 [snap [expr {($x0 + $x1 - $m) / 2.0}]]
    set lx1 [snap [expr {$lx0 + $m}]]
    if {$y0 > $strap1} {
        set link($name) [list $lx0 $strap1 $lx1 $y0]
    } else {
        set link($name) [list $lx0 $y1 $lx1 $strap0]
    }
    rect metal1 {*}$link($name)
}

# --- Ports and views -------------------------------------------------------
pin LO metal1 {*}$lo 1 signal "" output
row_cell_ports $w 2 3 4
row_cell_end spare_1 $w
quit -noprompt
