# ==========================================================================
# db_dump.tcl   Supply and bias metal of the routed block
# ==========================================================================

# --- Environment ----------------------------------------------------------
# DB_IN      routed OpenROAD database, read
# DUMP_OUT   text dump for checks/routed_db.py, written

# --- Dump records ---------------------------------------------------------
# One record a line, fields split by blanks, lengths in dbu. Shapes that are one piece of
# metal by construction (a via's boxes, one instance pin's shapes) share a conductor ID.
#   isotap_db_dump 2                            format and version, first line
#   dbu N
#   layer NAME TYPE                             every tech layer (ROUTING, CUT, MASTERSLICE, ...)
#   row NAME X0 Y0 X1 Y1
#   inst NAME MASTER
#   net NAME | nonet NAME                       a net's section opens; nonet: no such net
#     wire NET ID SHAPETYPE LAYER X0 Y0 X1 Y1   special-wire box, its own conductor
#     via NET ID VIANAME LAYER X0 Y0 X1 Y1      special-wire via box, cut boxes too
#     bpin NET ID BTERM LAYER X0 Y0 X1 Y1       block-pin box, its own conductor
#     ipin NET ID INST PIN LAYER X0 Y0 X1 Y1    master's pin shape placed in the block
#   endnet NAME SHAPES
#   end isotap_db_dump LINES                    LINES counts every line before this one

# --- Database -------------------------------------------------------------
set nets {VDD VSS BIAS}   ;# supply and bias
proc fail {msg} {puts stderr "block/db_dump.tcl: $msg"; exit 1}
# Required variables
foreach v {DB_IN DUMP_OUT} {
    if {![info exists env($v)] || $env($v) eq ""} {fail "$v is not set"}
}
if {![file isfile $env(DB_IN)]} {fail "$env(DB_IN): no such database"}
file delete -force $env(DUMP_OUT)
# Read the database
read_db $env(DB_IN)
set block [ord::get_db_block]
if {$block eq "NULL"} {fail "$env(DB_IN): no block"}

# --- Geometry -------------------------------------------------------------
# Record lines and boxes
set lines {}
proc out {args} {lappend ::lines [join $args " "]}
proc box {b} {list [$b xMin] [$b yMin] [$b xMax] [$b yMax]}

# Master point in the block
proc place {orient ox oy x y} {
    # Orientation, then origin. Stop on a rotated instance rather than place it wrong: rows
    # hold only unrotated cells.
    switch $orient {
        R0      {list [expr {$ox + $x}] [expr {$oy + $y}]}
        MX      {list [expr {$ox + $x}] [expr {$oy - $y}]}
        MY      {list [expr {$ox - $x}] [expr {$oy + $y}]}
        R180    {list [expr {$ox - $x}] [expr {$oy - $y}]}
        default {fail "orientation $orient not handled"}
    }
}
# Placed rectangle
proc place_rect {orient ox oy r} {
    lassign $r x0 y0 x1 y1
    lassign [place $orient $ox $oy $x0 $y0] ax ay
    lassign [place $orient $ox $oy $x1 $y1] bx by
    list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}
# Via boxes at x y
proc via_boxes {via x y} {
    set r {}
    foreach vb [$via getBoxes] {
        lappend r [[$vb getTechLayer] getName] [place_rect R0 $x $y [box $vb]]
    }
    return $r
}

# --- Layers, rows, instances ----------------------------------------------
# Header records
out isotap_db_dump 2
out dbu [$block getDbUnitsPerMicron]
foreach l [[ord::get_db_tech] getLayers] {out layer [$l getName] [$l getType]}
foreach r [$block getRows] {out row [$r getName] {*}[box [$r getBBox]]}
foreach i [$block getInsts] {out inst [$i getName] [[$i getMaster] getName]}

# --- Nets -----------------------------------------------------------------
# Conductor IDs, block-wide
set id 0
foreach n $nets {
    set net [$block findNet $n]
    if {$net eq "NULL"} {out nonet $n; continue}
    # Refuse regular routing: the net would be dumped short of its metal
    if {[$net getWire] ne "NULL"} {
        fail "$n has regular (non-special) routing, which this dump does not read"
    }
    out net $n
    set start [llength $lines]
    # Special wires and vias
    foreach sw [$net getSWires] {
        foreach b [$sw getWires] {
            incr id
            # Via boxes or wire box
            if {[$b isVia]} {
                set via [$b getBlockVia]
                if {$via eq "NULL"} {
                    set via [$b getTechVia]
                } elseif {[$via isViaRotated]} {
                    fail "$n: via [$via getName] is rotated, which this dump does not handle"
                }
                lassign [$b getViaXY] x y
                foreach {layer r} [via_boxes $via $x $y] {
                    out via $n $id [$via getName] $layer {*}$r
                }
            } else {
                out wire $n $id [$b getWireShapeType] [[$b getTechLayer] getName] {*}[box $b]
            }
        }
    }
    # Give each block-pin box its own conductor: a pin's boxes join where their metal does.
    foreach bt [$net getBTerms] {
        foreach bp [$bt getBPins] {
            foreach b [$bp getBoxes] {
                incr id
                if {[$b isVia]} {fail "$n: block pin [$bt getName] holds a via, not read here"}
                out bpin $n $id [$bt getName] [[$b getTechLayer] getName] {*}[box $b]
            }
        }
    }
    # Instance pins, master shapes placed
    foreach it [$net getITerms] {
        incr id
        set inst [$it getInst]
        set mt [$it getMTerm]
        set orient [$inst getOrient]
        lassign [$inst getOrigin] ox oy
        set pin "[$inst getName]/[$mt getName]"
        set got {}
        foreach mp [$mt getMPins] {
            if {[llength [$mp getPolygonGeometry]] > 0} {fail "$pin: polygon pin shapes not handled"}
            foreach g [$mp getGeometry] {
                if {[$g isVia]} {
                    set via [$g getTechVia]
                    if {$via eq "NULL"} {fail "$pin: pin via without a tech via"}
                    lassign [$g getViaXY] x y
                    set shapes [via_boxes $via $x $y]
                } else {
                    set shapes [list [[$g getTechLayer] getName] [box $g]]
                }
                foreach {layer r} $shapes {
                    set r [place_rect $orient $ox $oy $r]
                    out ipin $n $id [$inst getName] [$mt getName] $layer {*}$r
                    lappend got $r
                }
            }
        }
        if {$got eq ""} {fail "$pin: no pin shapes"}
        # Against the database's pin box
        set bb [list [::tcl::mathfunc::min {*}[lmap r $got {lindex $r 0}]] \
                     [::tcl::mathfunc::min {*}[lmap r $got {lindex $r 1}]] \
                     [::tcl::mathfunc::max {*}[lmap r $got {lindex $r 2}]] \
                     [::tcl::mathfunc::max {*}[lmap r $got {lindex $r 3}]]]
        set want [box [$it getBBox]]
        if {$bb ne $want} {fail "$pin: placed pin shapes span $bb, the database's pin box is $want"}
    }
    out endnet $n [expr {[llength $lines] - $start}]
}
# Closing record
out end isotap_db_dump [llength $lines]

# --- Output ---------------------------------------------------------------
# Write under a temporary name, so that an interrupted run leaves no dump. openroad exits 0
# after some Tcl errors: a dump is good only with its end record and the closing line
# "db_dump: wrote FILE (N lines)".
set tmp "$env(DUMP_OUT).tmp"
set fh [open $tmp w]
puts $fh [join $lines "\n"]
close $fh
file rename -force $tmp $env(DUMP_OUT)
puts "db_dump: wrote $env(DUMP_OUT) ([llength $lines] lines)"
