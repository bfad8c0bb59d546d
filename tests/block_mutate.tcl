# ==========================================================================
# block_mutate.tcl   Planted faults in a copy of the routed block
# ==========================================================================

# --- Environment ----------------------------------------------------------
# DB_IN      routed database copy, read; never build/block/
# DB_OUT     faulty copy, written
# MUTATION   NAME [ROW], a mutation below

# --- Mutations ------------------------------------------------------------
# vdd_straps            every Metal4 VDD strap gone: its special-wire box and the block-pin
#                       box pdngen lays over it (-pins Metal4); the pin's die-edge stubs stay
# vdd_strap_wires       only the straps' special-wire boxes gone, their pin boxes stay
# biasend_nostack ROW   ROW's two biasends swapped to biasend_nostack, a copy of the master
#                       whose BIAS pin keeps only its Metal2 (no Metal3, Metal4 stack pad)
# A mutation that finds nothing to change stops with an error, never a silent no-op.

# --- Database -------------------------------------------------------------
proc fail {msg} {puts stderr "tests/block_mutate.tcl: $msg"; exit 1}
# Check the environment
foreach v {DB_IN DB_OUT MUTATION} {
    if {![info exists env($v)] || $env($v) eq ""} {fail "$v is not set"}
}
# Read into a database of its own, outside OpenROAD's: the timer's callbacks crash on
# swapMaster to a master made after linking (sta::dbNetwork::libertyCell, OpenROAD 26Q2).
set db [odb::dbDatabase_create]
if {[odb::read_db $db $env(DB_IN)] eq "NULL"} {fail "$env(DB_IN): cannot read"}
set block [[$db getChip] getBlock]
lassign $env(MUTATION) mutation row_name

# Row's instances, left to right
proc row_insts {block row_name master} {
    set row ""
    foreach r [$block getRows] {if {[$r getName] eq $row_name} {set row $r}}
    if {$row eq ""} {fail "no row $row_name"}
    set rb [$row getBBox]
    set out {}
    foreach i [$block getInsts] {
        set b [$i getBBox]
        if {[[$i getMaster] getName] eq $master
            && [$b yMin] == [$rb yMin] && [$b yMax] == [$rb yMax]} {
            lappend out [list [$b xMin] $i]
        }
    }
    return [lmap e [lsort -integer -index 0 $out] {lindex $e 1}]
}

# --- Mutation -------------------------------------------------------------
switch $mutation {
    vdd_straps - vdd_strap_wires {
        set net [$block findNet VDD]
        # Metal4 strap wires
        set gone {}
        foreach sw [$net getSWires] {
            foreach b [$sw getWires] {
                if {![$b isVia] && [[$b getTechLayer] getName] eq "Metal4"} {
                    lappend gone [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
                    odb::dbSBox_destroy $b
                }
            }
        }
        if {$gone eq ""} {fail "VDD has no Metal4 special-wire box"}
        # Pin boxes on the straps
        if {$mutation eq "vdd_straps"} {
            set n 0
            foreach bt [$net getBTerms] {
                foreach bp [$bt getBPins] {
                    foreach b [$bp getBoxes] {
                        if {[list [$b xMin] [$b yMin] [$b xMax] [$b yMax]] in $gone} {
                            odb::dbBox_destroy $b
                            incr n
                        }
                    }
                }
            }
            if {$n == 0} {fail "no VDD block-pin box lies on a strap"}
        }
    }
    biasend_nostack {
        set old [$db findMaster biasend]
        if {$old eq "NULL"} {fail "no master biasend"}
        # Master copy without the stack
        set new [odb::dbMaster_create [$old getLib] biasend_nostack]
        $new setType [$old getType]
        $new setWidth [$old getWidth]
        $new setHeight [$old getHeight]
        $new setOrigin {*}[$old getOrigin]
        $new setSite [$old getSite]
        if {[$old getSymmetryX]} {$new setSymmetryX}
        if {[$old getSymmetryY]} {$new setSymmetryY}
        if {[$old getSymmetryR90]} {$new setSymmetryR90}
        # Pins, BIAS on Metal2 only
        set dropped 0
        foreach mt [$old getMTerms] {
            set nt [odb::dbMTerm_create $new [$mt getName] [$mt getIoType] [$mt getSigType] \
                        [$mt getShape]]
            foreach mp [$mt getMPins] {
                set np [odb::dbMPin_create $nt]
                foreach g [$mp getGeometry] {
                    if {[$g isVia]} {fail "biasend pin [$mt getName] holds a via"}
                    set layer [$g getTechLayer]
                    # Drop BIAS's Metal1, Metal3, Metal4
                    if {[$mt getName] eq "BIAS" && [$layer getName] ne "Metal2"} {
                        incr dropped
                        continue
                    }
                    odb::dbBox_create $np $layer [$g xMin] [$g yMin] [$g xMax] [$g yMax]
                }
            }
        }
        if {$dropped == 0} {fail "biasend's BIAS pin has nothing but Metal2"}
        # Copy the obstructions
        foreach ob [$old getObstructions] {
            odb::dbBox_create $new [$ob getTechLayer] [$ob xMin] [$ob yMin] [$ob xMax] [$ob yMax]
        }
        $new setFrozen
        # Row ends swapped
        set ends [row_insts $block $row_name biasend]
        if {[llength $ends] != 2} {fail "$row_name holds [llength $ends] biasends, not 2"}
        foreach i $ends {
            if {![$i swapMaster $new]} {fail "[$i getName]: swapMaster to biasend_nostack refused"}
        }
    }
    default {fail "unknown mutation '$mutation'"}
}

# --- Output ---------------------------------------------------------------
odb::write_db $db $env(DB_OUT)
puts "block_mutate: done"
