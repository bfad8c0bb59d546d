# ==========================================================================
# flow.tcl   Proof block: place and route the row cells
# ==========================================================================

# --- Environment ----------------------------------------------------------
# PDK_ROOT    folder holding the ihp-sg13g2 kit
# BLOCK_OUT   output folder; default build/block

# Template and cell list
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root template isotap.tcl]
source [file join $root cells library.tcl]
proc fail {msg} {puts stderr "block/flow.tcl: $msg"; exit 1}
# Kit and output folder
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set: it names the folder that holds the ihp-sg13g2 kit"
}
set out [expr {[info exists env(BLOCK_OUT)] ? $env(BLOCK_OUT) : [file join $root build block]}]
file mkdir $out

# --- Library --------------------------------------------------------------
# Read the committed LEF and tt Liberty: they are the library a user gets.
read_lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
read_lef [file join $root lef isotap_site.lef]
foreach c $library_cells {read_lef [file join $root lef $c.lef]}
read_liberty [file join $root lib isotap_tt_1p20V_25C.lib]
# Block netlist
read_verilog [file join $root block isotap_block.v]
link_design isotap_block

# --- Floorplan ------------------------------------------------------------
# Lay the core's origin on whole rows and sites, so the template's tracks, counted from the
# core, are the die's too.
set rows  8                                      ;# 4 VDD, 5 VSS rails
set sites 200                                    ;# a row
set cx0 [expr {10 * $tpl(site_w)}]               ;# margin: pins, row-end NWell
set cy0 $tpl(row_h)                              ;# margin: pins
set cx1 [expr {$cx0 + $sites * $tpl(site_w)}]    ;# core, upper right
set cy1 [expr {$cy0 + $rows * $tpl(row_h)}]
set dx1 [expr {$cx1 + $cx0}]                     ;# die, upper right
set dy1 [expr {$cy1 + $cy0}]
# Core and die areas
initialize_floorplan -site $tpl(site_name) -die_area "0 0 $dx1 $dy1" \
    -core_area "$cx0 $cy0 $cx1 $cy1"
# Every row made
set made [llength [[ord::get_db_block] getRows]]
if {$made != $rows} {fail "floorplan made $made rows, not $rows"}

# --- Tracks ---------------------------------------------------------------
# Give make_tracks both grids on every layer: the router uses each layer's own direction.
set hy [expr {$cy0 + $tpl(m1_offset)}]   ;# horizontal, from each VSS rail
set vx [expr {$cx0 + $tpl(m2_offset)}]   ;# vertical, at site centres
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $vx -x_pitch $tpl(m2_pitch) -y_offset $hy -y_pitch $tpl(track)
}

# --- Supplies and bias ----------------------------------------------------
set block [ord::get_db_block]
# Supply and bias nets
foreach n {VDD VSS BIAS} {
    if {[$block findNet $n] eq "NULL"} {odb::dbNet_create $block $n}
}
# Global connections
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net BIAS -pin_pattern {^BIAS$}
# Connect again after every insertion. Mark the three nets special, or the detailed router
# tries to route the abutted rail and bias pins.
proc connect_rails {} {
    global_connect
    set block [ord::get_db_block]
    foreach n {VDD VSS BIAS} {[$block findNet $n] setSpecial}
}
connect_rails

# --- Taps and row ends ----------------------------------------------------
# Staggered taps, 2 x distance
tapcell -distance $tpl(tap_distance) -tapcell_master $tpl(tap_cell) -endcap_master $tpl(endcap_cell)
connect_rails

# --- Supply grid ----------------------------------------------------------
# Core domain, Metal4 block pins
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
# Metal1 followpins, every rail
add_pdn_stripe -grid core -layer Metal1 -width $tpl(rail_w) -followpins
# Make the vertical Metal4 VDD and VSS straps 1.2 um, three cuts a via across each 0.48 um
# rail; a pair every 24 um (four in the 96 um core), the first 10 um in, clear of the BIAS
# straps at the row ends.
add_pdn_stripe -grid core -layer Metal4 -width 1.20 -spacing 1.20 -pitch 24.0 -offset 10.0 \
    -extend_to_boundary
# Via1-Via3 stacks to the rails
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen
connect_rails

# --- Bias straps ----------------------------------------------------------
# Every biasend lifts its row's bias line to a Metal4 pad; one Metal4 strap over each core
# edge's column of pads joins them, the left one running on to a block pin at the die's top
# edge. The straps have the pads' own width and x, so they add no new edge.
set m4 [[ord::get_db_tech] findLayer Metal4]
set bias [$block findNet BIAS]
# Pad in the master
set pad ""
foreach pin [[[ord::get_db] findMaster $tpl(endcap_cell)] getMTerms] {
    if {[$pin getName] ne "BIAS"} continue
    foreach mp [$pin getMPins] {
        foreach g [$mp getGeometry] {
            if {[$g getTechLayer] eq $m4} {set pad [list [$g xMin] [$g yMin] [$g xMax] [$g yMax]]}
        }
    }
}
if {$pad eq ""} {fail "$tpl(endcap_cell) has no Metal4 BIAS pin"}
# Pads in the block
set ends {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne $tpl(endcap_cell)} continue
    # Pad in the instance's frame: rows flip about x only (R0, MX); MY and R180 occur at the
    # row ends.
    set bb [$inst getBBox]
    set w [expr {[$bb xMax] - [$bb xMin]}]; set h [expr {[$bb yMax] - [$bb yMin]}]
    lassign $pad px0 py0 px1 py1
    switch [$inst getOrient] {
        R0      {set r [list $px0 $py0 $px1 $py1]}
        MX      {set r [list $px0 [expr {$h - $py1}] $px1 [expr {$h - $py0}]]}
        MY      {set r [list [expr {$w - $px1}] $py0 [expr {$w - $px0}] $py1]}
        R180    {set r [list [expr {$w - $px1}] [expr {$h - $py1}] \
                             [expr {$w - $px0}] [expr {$h - $py0}]]}
        default {fail "[$inst getName]: orientation [$inst getOrient]"}
    }
    # Offset to the instance
    set r [list [expr {[$bb xMin] + [lindex $r 0]}] [expr {[$bb yMin] + [lindex $r 1]}] \
                [expr {[$bb xMin] + [lindex $r 2]}] [expr {[$bb yMin] + [lindex $r 3]}]]
    lappend ends $r
}
# Two ends every row
if {[llength $ends] != 2 * $rows} {fail "[llength $ends] row ends, not [expr {2 * $rows}]"}
# One strap a core edge
set sw [odb::dbSWire_create $bias ROUTED]
set dbu [$block getDbUnitsPerMicron]
set top [expr {round($dy1 * $dbu)}]
foreach side {left right} {
    # Row ends on this side
    set col {}
    foreach e $ends {
        set xc [expr {([lindex $e 0] + [lindex $e 2]) / 2.0 / $dbu}]
        if {($side eq "left") == ($xc < ($cx0 + $cx1) / 2.0)} {lappend col $e}
    }
    if {[llength $col] != $rows} {fail "$side core edge: [llength $col] row ends, not $rows"}
    # Strap over the column
    set x0 [lindex $col 0 0]; set x1 [lindex $col 0 2]
    set y0 [::tcl::mathfunc::min {*}[lmap e $col {lindex $e 1}]]
    set y1 [::tcl::mathfunc::max {*}[lmap e $col {lindex $e 3}]]
    if {$side eq "left"} {set y1 $top}
    odb::dbSBox_create $sw $m4 $x0 $y0 $x1 $y1 STRIPE
    if {$side eq "left"} {
        # BIAS block pin
        set bt [odb::dbBTerm_create $bias BIAS]
        $bt setIoType INOUT
        $bt setSigType ANALOG
        set bp [odb::dbBPin_create $bt]
        # Pin at the strap's top
        odb::dbBox_create $bp $m4 $x0 [expr {$top - ($x1 - $x0) * 2}] $x1 $top
        $bp setPlacementStatus FIRM
    }
}

# --- Signal pins ----------------------------------------------------------
# Place them after the grid, so that none lands on a strap's via stack: Metal3 on the left
# and right edges; the top and bottom edges hold the Metal4 supply and bias pins.
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 0.84 \
    -exclude top:* -exclude bottom:*

# --- Place, fill, route ---------------------------------------------------
# Signals on Metal2-Metal5
set_routing_layers -signal Metal2-Metal5
# Ask for density 0.7, below the 0.75 of the free area that the cells need (GPL-1004 in
# build/block/flow.log): global_placement raises the target to that least density
# (GPL-0302), so the cells spread evenly, as the router wants.
global_placement -density 0.7 -skip_io
detailed_placement
check_placement -verbose
# Fill the row gaps
filler_placement {fill4 fill2 fill1}
connect_rails
check_placement -verbose
# Global routing
global_route
# Write every output under a temporary name until the violation check has passed, so an
# interrupted or failed run leaves nothing that make takes as up to date.
detailed_route \
    -output_drc [file join $out drt.rpt.tmp] -verbose 1 -droute_end_iter 64
connect_rails
# Routed outputs, temporary names
foreach {ext command} {odb write_db def write_def v write_verilog} {
    $command [file join $out isotap_block.$ext.tmp]
}

# --- Router violations ----------------------------------------------------
# The router writes an empty report when it leaves no violation.
set report [file join $out drt.rpt.tmp]
if {![file exists $report]} {fail "the detailed router wrote no report"}
if {[file size $report] > 0} {
    # Count, keep the report, stop
    set fh [open $report r]; set text [read $fh]; close $fh
    set count [regexp -all -line {^\s*violation type:} $text]
    file rename -force $report [file join $out drt.rpt]
    set what [expr {$count > 0 ? "$count violations" : "violations"}]
    fail "detailed routing left $what, see [file join $out drt.rpt]"
}

# --- Outputs into place ---------------------------------------------------
# Move the database last: its presence means the whole run passed.
file rename -force $report [file join $out drt.rpt]
foreach ext {v def odb} {
    file rename -force [file join $out isotap_block.$ext.tmp] [file join $out isotap_block.$ext]
}
puts "block/flow.tcl: wrote [file join $out isotap_block.odb]"
