# Shared row-cell frame for the isotap Magic 8.3 layout scripts.
# Run inside magic with the kit's ihp-sg13g2.magicrc; every template number comes from
# template/isotap.tcl, so a cell script only draws its own devices.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         cells/CELL/CELL.tcl   (with ISOTAP_OUT set to the folder for CELL.gds and CELL.lef)

set isotap_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $isotap_root template isotap.tcl]

# Fail loudly: a batch magic run must not leave a half-built view behind.
proc isotap_fail {msg} {
    puts stderr "isotap layout: $msg"
    exit 1
}

# The kit's layout grid, read from its rule values, never retyped.
if {![info exists env(PDK_ROOT)]} {isotap_fail "PDK_ROOT is not set"}
set rulefile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
if {[catch {package require json} err]} {isotap_fail "tcllib json: $err"}
if {[catch {set fh [open $rulefile r]; set rules [dict get [json::json2dict [read $fh]] drc_rules]; close $fh} err]} {
    isotap_fail "$rulefile: $err"
}
if {![dict exists $rules grid]} {isotap_fail "$rulefile: no rule 'grid'"}
set kit_grid [dict get $rules grid]

foreach key {row_h site_w rail_w bias_w bias_y nwell_y0 nwell_y1 psd_vss_y0 psd_vss_y1
             psd_p_y0 psd_p_y1 nwell_x_ext ptie_y0 ptie_y1 ntie_y0 ntie_y1} {
    if {![info exists tpl($key)] || ![string is double -strict $tpl($key)]} {
        isotap_fail "template/isotap.tcl: key $key missing or not a number"
    }
    set steps [expr {$tpl($key) / $kit_grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        isotap_fail "template/isotap.tcl: key $key = $tpl($key) is off the kit's $kit_grid um grid"
    }
}

# A box in microns, painted with one Magic type.
proc rect {type x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $type
}

# A port: a label over the given metal box, numbered in the schematic's order.
proc pin {name type x0 y0 x1 y1 index use {shape ""} {class inout}} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.1um 0 0 0 c $type
    port make $index
    port use $use
    port class $class
    if {$shape ne ""} {port shape $shape}
}

# Open a new cell of `sites` sites and draw what every row cell carries:
# rails, bias line, NWell and the two pSD bands. Returns the cell width in um.
proc row_cell_begin {name sites} {
    global tpl
    if {![string is integer -strict $sites] || $sites < 1} {
        isotap_fail "$name: bad site count '$sites'"
    }
    cellname rename (UNNAMED) $name
    set w [format %.3f [expr {$sites * $tpl(site_w)}]]
    set h $tpl(row_h)
    set r [expr {$tpl(rail_w) / 2.0}]
    set b [expr {$tpl(bias_w) / 2.0}]
    rect metal1 0 [expr {-$r}] $w $r
    rect metal1 0 [expr {$h - $r}] $w [expr {$h + $r}]
    rect metal2 0 [expr {$tpl(bias_y) - $b}] $w [expr {$tpl(bias_y) + $b}]
    rect nwell [expr {-$tpl(nwell_x_ext)}] $tpl(nwell_y0) [expr {$w + $tpl(nwell_x_ext)}] $tpl(nwell_y1)
    # pSD has no Magic type of its own: the template bands go out as mask hints.
    property MASKHINTS_PSD [list 0 $tpl(psd_vss_y0) $w $tpl(psd_vss_y1) \
                                0 $tpl(psd_p_y0) $w $tpl(psd_p_y1)]
    return $w
}

# The row's well ties, across the whole cell under the rails (tap and biasend only): an
# NWell tie (N+ Activ, Magic nsd+nsc) under VDD and a substrate tie (P+ Activ, psd+psc)
# under VSS, each with one Cont at the cell's middle. Full width, so ties abut on merged
# Activ and every neighbour's wells enclose them (NW.e, pSD.b). Magic's ntap/ptap types
# would write nBuLay and SubCut, so they are not used.
proc row_ties {w} {
    global tpl
    set c 0.16                                 ;# Cont (Cnt.a)
    set cx0 [expr {($w - $c) / 2.0}]
    set cx1 [expr {$cx0 + $c}]
    set h $tpl(row_h)
    rect nsd 0 $tpl(ntie_y0) $w $tpl(ntie_y1)
    rect nsc $cx0 [expr {$h - $c / 2.0}] $cx1 [expr {$h + $c / 2.0}]
    rect psd 0 $tpl(ptie_y0) $w $tpl(ptie_y1)
    rect psc $cx0 [expr {-$c / 2.0}] $cx1 [expr {$c / 2.0}]
}

# Label the frame's ports: VDD, VSS, BIAS with the given indices.
proc row_cell_ports {w ivdd ivss ibias} {
    global tpl
    set h $tpl(row_h)
    set r [expr {$tpl(rail_w) / 2.0}]
    set b [expr {$tpl(bias_w) / 2.0}]
    pin VDD metal1 0 [expr {$h - $r}] $w [expr {$h + $r}] $ivdd power abutment
    pin VSS metal1 0 [expr {-$r}] $w $r $ivss ground abutment
    pin BIAS metal2 0 [expr {$tpl(bias_y) - $b}] $w [expr {$tpl(bias_y) + $b}] $ibias analog abutment
}

# Fix the abstract, then write GDS and LEF under temporary names and move them,
# so a failed run never leaves a stale view looking current.
proc row_cell_end {name w {class CORE}} {
    global tpl env
    if {![info exists env(ISOTAP_OUT)]} {isotap_fail "$name: ISOTAP_OUT is not set"}
    set out $env(ISOTAP_OUT)
    file mkdir $out
    box 0um 0um ${w}um $tpl(row_h)um
    property FIXED_BBOX [box values]
    property LEFclass $class
    property LEFsite $tpl(site_name)
    property LEFsymmetry "X Y"
    select top cell
    set gds [file join $out $name.gds]
    set lef [file join $out $name.lef]
    if {[catch {gds write $gds.tmp} err]} {isotap_fail "$name: gds write: $err"}
    if {[catch {lef write $lef.tmp} err]} {isotap_fail "$name: lef write: $err"}
    foreach f [list $gds $lef] {
        if {![file exists $f.tmp] || [file size $f.tmp] == 0} {isotap_fail "$name: $f not written"}
    }
    # the committed LEF says where it comes from
    set fh [open $lef.tmp r]; set body [read $fh]; close $fh
    set fh [open $lef.tmp w]
    puts -nonewline $fh "# Generated by cells/$name/$name.tcl (Magic lef write, make lef); do not edit.\n$body"
    close $fh
    file rename -force $gds.tmp $gds
    file rename -force $lef.tmp $lef
    puts "isotap layout: wrote $gds $lef"
}
