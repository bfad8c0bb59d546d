# ==========================================================================
# cells.tcl   Liberty function, arcs and grids of each cell
# ==========================================================================

# --- Entries ---------------------------------------------------------------
# char/char.tcl checks the pins against the extracted netlist's ports, and signoff's logic
# check each function against the transistors.
#   kind logic      inputs, outputs {PIN FUNCTION ...}, arcs {{FROM TO SENSE ?SIDE?} ...}
#                   (SIDE: every other input and its level, {PIN BIT ...}),
#                   slews (ns, 20-80%) and loads (pF) of the 7 x 7 tables
#   kind tie        outputs {PIN FUNCTION}: a constant, no input, no arc
#   kind antenna    inputs only, no output and no arc: pin capacitance and leakage
#   kind physical   no signal pin; area and leakage only (tap, fill, decap, row end);
#                   filler or decap marks the Liberty's is_filler_cell or is_decap_cell

# --- Grids -----------------------------------------------------------------
# Step the slews by about 2x above 50 ps: with the 2.5x steps 0.12, 0.3, 0.8, 2 ns, inv_1's
# tt cell_rise between points was 5.9% off ngspice, outside the arcs tolerance of `signoff
# help models` (5% or 2 ps), as `make liberty` with those slews and then `tclsh
# char/midpoints.tcl -lib build/lib OUTDIR` show. Below 50 ps the delay is near linear in
# the slew, so one 5x step serves. The slews span the kit's sg13g2_inv_1 tables (18.6 ps
# to 2.5 ns) closely enough for a row's nets; the loads reach the kit's max_capacitance for
# the same drive (inv_1 0.3 pF, buf_2 0.6 pF). Keep the points at 50 ps and 10 fF: the
# Liberty's pin capacitance is read there.
set char_slews {0.01 0.05 0.1 0.2 0.45 1.0 2.0}
# Loads of the x1 drives, to the kit's 0.3 pF (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1)
set char_loads_x1 {0.001 0.004 0.01 0.025 0.06 0.14 0.3}

# --- Cells -----------------------------------------------------------------
# Logic cells
set char_cell(inv_1) [dict create kind logic inputs {A} outputs {Y "!A"} \
    arcs {{A Y negative_unate}} slews $char_slews \
    loads $char_loads_x1]

set char_cell(buf_2) [dict create kind logic inputs {A} outputs {X "A"} \
    arcs {{A X positive_unate}} slews $char_slews \
    loads {0.001 0.004 0.01 0.03 0.08 0.22 0.6}]

# Two inputs: each arc holds the other input at its non-controlling level
set char_cell(nand2_1) [dict create kind logic inputs {A B} outputs {Y "!(A&B)"} \
    arcs {{A Y negative_unate {B 1}} {B Y negative_unate {A 1}}} slews $char_slews \
    loads $char_loads_x1]

set char_cell(nor2_1) [dict create kind logic inputs {A B} outputs {Y "!(A|B)"} \
    arcs {{A Y negative_unate {B 0}} {B Y negative_unate {A 0}}} slews $char_slews \
    loads $char_loads_x1]

# Tie cells
set char_cell(tiehi)   [dict create kind tie outputs {HI "1"}]
set char_cell(tielo)   [dict create kind tie outputs {LO "0"}]
# Spare gates: every input on LO, the gates' outputs internal
set char_cell(spare_1) [dict create kind tie outputs {LO "0"}]

# Antenna diode cells
set char_cell(ant_1f)    [dict create kind antenna inputs {A}]
set char_cell(ant_2f)    [dict create kind antenna inputs {A}]
set char_cell(ant_3f)    [dict create kind antenna inputs {A}]

# Physical cells
set char_cell(tap)       [dict create kind physical]
set char_cell(fill1)     [dict create kind physical filler 1]
set char_cell(biasend)   [dict create kind physical]
set char_cell(fill2)     [dict create kind physical filler 1]
set char_cell(fill4)     [dict create kind physical filler 1]
set char_cell(decap4)    [dict create kind physical decap 1]
set char_cell(decap8)    [dict create kind physical decap 1]
set char_cell(biasdecap) [dict create kind physical decap 1]

# --- Liberty order ---------------------------------------------------------
# Library cells
source [file join [file dirname [info script]] .. cells library.tcl]

# Physical, antenna, tie, then logic cells
set char_cells [apply {{cells} {
    upvar #0 char_cell char_cell
    set kinds {physical antenna tie logic}
    # Entries the library lacks
    foreach name [array names char_cell] {
        if {$name ni $cells} { error "char/cells.tcl: char_cell($name): $name is not in cells/library.tcl" }
    }
    # Stop on a library cell with no entry or kind here: no Liberty would hold it.
    foreach name $cells {
        if {![info exists char_cell($name)]} { error "char/cells.tcl: library cell $name has no char_cell entry" }
        if {![dict exists $char_cell($name) kind] || [dict get $char_cell($name) kind] ni $kinds} {
            error "char/cells.tcl: char_cell($name): kind is not one of $kinds"
        }
    }
    # Each kind in library order
    set order {}
    foreach kind $kinds {
        foreach name $cells {
            if {[dict get $char_cell($name) kind] eq $kind} { lappend order $name }
        }
    }
    return $order
}} $library_cells]
