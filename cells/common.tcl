# ==========================================================================
# common.tcl   Row-cell frame for the Magic layout scripts
# ==========================================================================

# --- Template and kit grid -------------------------------------------------
set isotap_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $isotap_root template isotap.tcl]

# Fail with a message
proc isotap_fail {msg} {
    # Raise error code ISOTAP: cells/run.tcl prints the message after the script's name
    # and exits 1, so a batch magic run never leaves a half-built view behind.
    return -code error -errorcode ISOTAP $msg
}

# Template keys on the kit grid
source [file join $isotap_root template grid.tcl]
if {[catch {template_kit_grid} kit_grid]} {isotap_fail $kit_grid}
set fault [template_grid_fault $kit_grid]
if {$fault ne ""} {isotap_fail $fault}

# --- Kit rules -------------------------------------------------------------
# Rule values by name, as an array list
proc kit_rules {names} {
    if {[catch {template_kit_rules $names} rules]} {isotap_fail $rules}
    return $rules
}

# Length on the kit grid, in um
proc snap {value} {
    global kit_grid
    set steps [expr {$value / $kit_grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        isotap_fail "$value um is off the kit's $kit_grid um grid"
    }
    return [format %.3f [expr {round($steps) * $kit_grid}]]
}

# --- Drawing ---------------------------------------------------------------
# Paint one box in um
proc rect {type x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $type
}

# Port, index in schematic order
proc pin {name type x0 y0 x1 y1 index use {shape ""} {class inout}} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.1um 0 0 0 c $type
    port make $index
    port use $use
    port class $class
    if {$shape ne ""} {port shape $shape}
}

# --- Row-cell frame --------------------------------------------------------
# Open a row cell
proc row_cell_begin {name sites} {
    global tpl
    # Check the site count
    if {![string is integer -strict $sites] || $sites < 1} {
        isotap_fail "$name: bad site count '$sites'"
    }
    # Name and width in um
    cellname rename (UNNAMED) $name
    set w [format %.3f [expr {$sites * $tpl(site_w)}]]
    set h $tpl(row_h)
    set r [expr {$tpl(rail_w) / 2.0}]
    set b [expr {$tpl(bias_w) / 2.0}]
    # Rails and bias line
    rect metal1 0 [expr {-$r}] $w $r
    rect metal1 0 [expr {$h - $r}] $w [expr {$h + $r}]
    rect metal2 0 [expr {$tpl(bias_y) - $b}] $w [expr {$tpl(bias_y) + $b}]
    # NWell past both sides
    rect nwell [expr {-$tpl(nwell_x_ext)}] $tpl(nwell_y0) [expr {$w + $tpl(nwell_x_ext)}] $tpl(nwell_y1)
    # Write the pSD bands as mask hints: pSD has no Magic type of its own.
    property MASKHINTS_PSD [list 0 $tpl(psd_vss_y0) $w $tpl(psd_vss_y1) \
                                0 $tpl(psd_p_y0) $w $tpl(psd_p_y1)]
    return $w
}

# Well ties under the rails
proc row_ties {w} {
    global tpl
    # Draw both ties full width, so abutted ties merge and every neighbour's wells enclose
    # them (NW.e, pSD.b); draw them as nsd and psd, not Magic's ntap and ptap, which would
    # write nBuLay and SubCut. Only tap and biasend call this.
    set c 0.16                                 ;# Cont (Cnt.a)
    # Centre the cut on a site, the middle one or the one right of the middle: the row
    # that shares the rail puts its cuts on site centres too, so the cuts meet or clear Cnt.b.
    set site [expr {int(round($w / $tpl(site_w))) / 2}]
    set cx0 [expr {($site + 0.5) * $tpl(site_w) - $c / 2.0}]
    set cx1 [expr {$cx0 + $c}]
    set h $tpl(row_h)
    # NWell tie (N+) under VDD
    rect nsd 0 $tpl(ntie_y0) $w $tpl(ntie_y1)
    rect nsc $cx0 [expr {$h - $c / 2.0}] $cx1 [expr {$h + $c / 2.0}]
    # Substrate tie (P+) under VSS
    rect psd 0 $tpl(ptie_y0) $w $tpl(ptie_y1)
    rect psc $cx0 [expr {-$c / 2.0}] $cx1 [expr {$c / 2.0}]
}

# Frame ports VDD, VSS, BIAS
proc row_cell_ports {w ivdd ivss ibias} {
    global tpl
    set h $tpl(row_h)
    set r [expr {$tpl(rail_w) / 2.0}]
    set b [expr {$tpl(bias_w) / 2.0}]
    pin VDD metal1 0 [expr {$h - $r}] $w [expr {$h + $r}] $ivdd power abutment
    pin VSS metal1 0 [expr {-$r}] $w $r $ivss ground abutment
    pin BIAS metal2 0 [expr {$tpl(bias_y) - $b}] $w [expr {$tpl(bias_y) + $b}] $ibias analog abutment
}

# --- Views -----------------------------------------------------------------
# Write GDS and LEF
proc row_cell_end {name w {class CORE}} {
    global tpl env
    # Output folder
    if {![info exists env(ISOTAP_OUT)]} {isotap_fail "$name: ISOTAP_OUT is not set"}
    set out $env(ISOTAP_OUT)
    file mkdir $out
    # Abstract for the LEF
    box 0um 0um ${w}um $tpl(row_h)um
    property FIXED_BBOX [box values]
    property LEFclass $class
    property LEFsite $tpl(site_name)
    property LEFsymmetry "X Y"
    select top cell
    # Write each view under a temporary name and move it into place, so a failed run
    # never leaves a stale view looking current.
    set gds [file join $out $name.gds]
    set lef [file join $out $name.lef]
    if {[catch {gds write $gds.tmp} err]} {isotap_fail "$name: gds write: $err"}
    if {[catch {lef write $lef.tmp} err]} {isotap_fail "$name: lef write: $err"}
    foreach f [list $gds $lef] {
        if {![file exists $f.tmp] || [file size $f.tmp] == 0} {isotap_fail "$name: $f not written"}
    }
    # Generator note on the LEF
    set fh [open $lef.tmp r]; set body [read $fh]; close $fh
    set fh [open $lef.tmp w]
    puts -nonewline $fh "# Generated by cells/$name/$name.tcl (Magic lef write, make lef); do not edit.\n$body"
    close $fh
    # Views into place
    file rename -force $gds.tmp $gds
    file rename -force $lef.tmp $lef
    puts "isotap layout: wrote $gds $lef"
}
