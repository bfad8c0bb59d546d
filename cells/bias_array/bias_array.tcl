# ==========================================================================
# bias_array.tcl   Every row cell once, abutted between row ends
# ==========================================================================
# Design: signoff judges the array as a cell of its own (row = false). BIAS is labelled
# only on the two biasends' Metal4 pins, so a break in the bias line at any cell edge
# splits the net in lvs.
source [file join [file dirname [info script]] .. common.tcl]
# Input and output folders
foreach v {ISOTAP_GDS ISOTAP_LEF ISOTAP_OUT} {
    if {![info exists env($v)]} {isotap_fail "bias_array: $v is not set"}
}

# --- Row order -------------------------------------------------------------
# Row end, cells, row end
source [file join $isotap_root cells library.tcl]
set endcap $tpl(endcap_cell)
if {$endcap ni $library_cells} {isotap_fail "bias_array: row-end cell $endcap is not in cells/library.tcl"}
set order [list $endcap {*}[lsearch -all -inline -exact -not $library_cells $endcap] $endcap]

# Read the cells' GDS read-only: Magic would drop the pSD bands it holds as mask hints.
gds readonly true
# Each cell's GDS as built
foreach c [lsort -unique $order] {
    set f [file join $env(ISOTAP_GDS) $c.gds]
    if {![file exists $f]} {isotap_fail "bias_array: $f not built"}
    gds read $f
}

# --- Placement -------------------------------------------------------------
load bias_array -silent
set x 0.0
set sig {}
set m4 {}
# Abut each cell in order
foreach c $order {
    # Width from the LEF
    set lef [file join $env(ISOTAP_LEF) $c.lef]
    set fh [open $lef r]; set t [read $fh]; close $fh
    if {![regexp {SIZE\s+([0-9.]+)\s+BY} $t -> cw]} {isotap_fail "bias_array: no SIZE in $lef"}
    # Place by its origin
    box ${x}um 0um ${x}um 0um
    getcell $c child 0 0 parent ${x}um 0um
    # Signal pins as ports CELL_PIN
    foreach {- pn body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $t] {
        if {$pn eq "BIAS" && [regexp {LAYER Metal4 ;\s+RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $body -> x0 y0 x1 y1]} {
            # A biasend's Metal4 BIAS
            lappend m4 [expr {$x + $x0}] $y0 [expr {$x + $x1}] $y1
        }
        if {$pn in {VDD VSS BIAS}} continue
        # Port each signal pin on the first Metal1 rectangle of its LEF pin, so no input
        # of the array is left undriven and unported (the tie-off check).
        if {![regexp {LAYER Metal1 ;\s+RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $body -> x0 y0 x1 y1]} {
            isotap_fail "bias_array: pin $pn of $c has no Metal1 rectangle in $lef"
        }
        lappend sig ${c}_$pn [expr {$x + $x0}] $y0 [expr {$x + $x1}] $y1
    }
    set x [expr {$x + $cw}]
}
set w $x
set h $tpl(row_h)
set r [expr {$tpl(rail_w) / 2.0}]

# --- Ports -----------------------------------------------------------------
# Rail ports
pin VDD metal1 0 [expr {$h - $r}] $w [expr {$h + $r}] 1 power
pin VSS metal1 0 [expr {-$r}] $w $r 2 ground
# BIAS at both row ends
if {[llength $m4] != 8} {isotap_fail "bias_array: expected a Metal4 BIAS pin at each end, found [expr {[llength $m4] / 4}]"}
foreach {x0 y0 x1 y1} $m4 {
    pin BIAS metal4 $x0 $y0 $x1 $y1 3 analog
}
# Cells' signal pins
set i 3
foreach {name x0 y0 x1 y1} $sig {
    pin $name metal1 $x0 $y0 $x1 $y1 [incr i] signal
}

# --- GDS -------------------------------------------------------------------
select top cell
set out $env(ISOTAP_OUT)
# Write, then move into place
if {[catch {gds write [file join $out bias_array.gds.tmp]} err]} {isotap_fail "bias_array: gds write: $err"}
file rename -force [file join $out bias_array.gds.tmp] [file join $out bias_array.gds]
quit -noprompt
