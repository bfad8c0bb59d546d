# Dump of a routed isotap block database for checks/routed_db.py (design review R1, R2, R14):
# the rows, every instance, and every metal shape of VDD, VSS and BIAS.
#   DB_IN=build/block/isotap_block.odb DUMP_OUT=FILE openroad -no_init -exit block/db_dump.tcl
# openroad exits 0 after some Tcl errors: the last line printed is "db_dump: wrote FILE (N lines)"
# and the dump's own last line is "end isotap_db_dump N"; without both the dump is no good.
#
# One record a line, fields split by blanks, lengths in dbu:
#   isotap_db_dump 1                          format and version, first line
#   dbu N | block NAME | die X0 Y0 X1 Y1
#   layer NAME TYPE                           every tech layer (ROUTING, CUT, MASTERSLICE, ...)
#   row NAME X Y ORIENT SITES SPACING X0 Y0 X1 Y1
#   inst NAME MASTER STATUS ORIENT X0 Y0 X1 Y1
#   net NAME  (or nonet NAME: the block has no such net), then the net's shapes, each with the
#   id of its conductor (shapes that are one piece of metal by construction share an id):
#     wire NET ID SHAPETYPE LAYER X0 Y0 X1 Y1      a special-wire box, its own conductor
#     via NET ID VIANAME LAYER X0 Y0 X1 Y1         one box of a special-wire via (cut boxes too);
#                                                  a via's boxes share an id
#     bpin NET ID BTERM LAYER X0 Y0 X1 Y1          a block-pin box, its own conductor
#     ipin NET ID INST PIN LAYER X0 Y0 X1 Y1       the master's pin geometry placed in the block;
#                                                  the shapes of one instance pin share an id
#   endnet NAME SHAPES
#   end isotap_db_dump LINES                  LINES counts every line before this one

set nets {VDD VSS BIAS}
proc fail {msg} {puts stderr "block/db_dump.tcl: $msg"; exit 1}
foreach v {DB_IN DUMP_OUT} {
    if {![info exists env($v)] || $env($v) eq ""} {fail "$v is not set"}
}
if {![file isfile $env(DB_IN)]} {fail "$env(DB_IN): no such database"}
file delete -force $env(DUMP_OUT)
read_db $env(DB_IN)
set block [ord::get_db_block]
if {$block eq "NULL"} {fail "$env(DB_IN): no block"}

set lines {}
proc out {args} {lappend ::lines [join $args " "]}
proc box {b} {list [$b xMin] [$b yMin] [$b xMax] [$b yMax]}

# A master's point in the block: the instance's orientation, then its origin. Rows hold only
# unrotated cells; a rotated one stops the dump rather than being placed wrong.
proc place {orient ox oy x y} {
    switch $orient {
        R0   {list [expr {$ox + $x}] [expr {$oy + $y}]}
        MX   {list [expr {$ox + $x}] [expr {$oy - $y}]}
        MY   {list [expr {$ox - $x}] [expr {$oy + $y}]}
        R180 {list [expr {$ox - $x}] [expr {$oy - $y}]}
        default {fail "orientation $orient not handled"}
    }
}
proc place_rect {orient ox oy r} {
    lassign $r x0 y0 x1 y1
    lassign [place $orient $ox $oy $x0 $y0] ax ay
    lassign [place $orient $ox $oy $x1 $y1] bx by
    list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}
# The boxes of a via (tech or block) placed at x y: [list layer rect ...]
proc via_boxes {v x y} {
    set r {}
    foreach vb [$v getBoxes] {
        lappend r [[$vb getTechLayer] getName] [place_rect R0 $x $y [box $vb]]
    }
    return $r
}

out isotap_db_dump 1
out dbu [$block getDbUnitsPerMicron]
out block [$block getName]
out die {*}[box [$block getDieArea]]
foreach l [[ord::get_db_tech] getLayers] {out layer [$l getName] [$l getType]}
foreach r [$block getRows] {
    lassign [$r getOrigin] x y
    out row [$r getName] $x $y [$r getOrient] [$r getSiteCount] [$r getSpacing] {*}[box [$r getBBox]]
}
foreach i [$block getInsts] {
    out inst [$i getName] [[$i getMaster] getName] [$i getPlacementStatus] [$i getOrient] \
        {*}[box [$i getBBox]]
}

set id 0
foreach n $nets {
    set net [$block findNet $n]
    if {$net eq "NULL"} {out nonet $n; continue}
    # regular routing is not read here: a net with any would be dumped short of its metal
    if {[$net getWire] ne "NULL"} {fail "$n has regular (non-special) routing, which this dump does not read"}
    out net $n
    set start [llength $lines]
    foreach sw [$net getSWires] {
        foreach b [$sw getWires] {
            incr id
            if {[$b isVia]} {
                set v [$b getBlockVia]
                if {$v eq "NULL"} {
                    set v [$b getTechVia]
                } elseif {[$v isViaRotated]} {
                    fail "$n: via [$v getName] is rotated, which this dump does not handle"
                }
                lassign [$b getViaXY] x y
                foreach {layer r} [via_boxes $v $x $y] {out via $n $id [$v getName] $layer {*}$r}
            } else {
                out wire $n $id [$b getWireShapeType] [[$b getTechLayer] getName] {*}[box $b]
            }
        }
    }
    # each block-pin box is its own conductor: boxes of one pin join only where their metal does
    foreach bt [$net getBTerms] {
        foreach bp [$bt getBPins] {
            foreach b [$bp getBoxes] {
                incr id
                if {[$b isVia]} {fail "$n: block pin [$bt getName] holds a via, not read here"}
                out bpin $n $id [$bt getName] [[$b getTechLayer] getName] {*}[box $b]
            }
        }
    }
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
                    set v [$g getTechVia]
                    if {$v eq "NULL"} {fail "$pin: pin via without a tech via"}
                    lassign [$g getViaXY] x y
                    set shapes [via_boxes $v $x $y]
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
        # the placed shapes must span the pin's box as the database places it
        set bb [list [::tcl::mathfunc::min {*}[lmap r $got {lindex $r 0}]] \
                     [::tcl::mathfunc::min {*}[lmap r $got {lindex $r 1}]] \
                     [::tcl::mathfunc::max {*}[lmap r $got {lindex $r 2}]] \
                     [::tcl::mathfunc::max {*}[lmap r $got {lindex $r 3}]]]
        set want [box [$it getBBox]]
        if {$bb ne $want} {fail "$pin: placed pin shapes span $bb, the database's pin box is $want"}
    }
    out endnet $n [expr {[llength $lines] - $start}]
}
out end isotap_db_dump [llength $lines]

set tmp "$env(DUMP_OUT).tmp"
set fh [open $tmp w]
puts $fh [join $lines "\n"]
close $fh
file rename -force $tmp $env(DUMP_OUT)
puts "db_dump: wrote $env(DUMP_OUT) ([llength $lines] lines)"
