# ==========================================================================
# rcx.tcl   Wire parasitics of the routed proof block
# ==========================================================================

# --- Environment ----------------------------------------------------------
# PDK_ROOT   folder holding the ihp-sg13g2 kit
# DB_IN      routed database, read
# SPEF_OUT   SPEF for block/sta.tcl, written

# --- Extraction rules -----------------------------------------------------
# Extract with the kit's own rules, libs.tech/librelane/openrcx/IHP_rcx_patterns.rules, the
# "nom_*" rule set of the kit's LibreLane configuration (libs.tech/librelane/config.tcl).
# They stand for the typical interconnect: their wire resistances are the RPSQ of the kit's
# sg13g2_typ.itf over the minimum width (`grep RPSQ $PDK_ROOT/ihp-sg13g2/libs.tech/
# parasitics/itf/sg13g2_typ.itf`). That configuration leaves the max and min rule files
# commented out as untried, so ss_hot (res, cap = wcs in signoff/isotap.limits.toml) gets
# typical wires too; the report and signoff/pending say so.

# Error exit
proc fail {msg} {puts stderr "block/rcx.tcl: ERROR: $msg"; exit 1}

# Run every step under catch and end on the closing line "block/rcx.tcl: DONE": openroad
# goes on after a Tcl error under -exit.
if {[catch {
    # --- Inputs -----------------------------------------------------------
    # Required variables
    foreach v {DB_IN SPEF_OUT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {fail "$v is not set"}
    }
    if {![info exists ::env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
    # The kit's rules
    set rules [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech librelane openrcx \
                   IHP_rcx_patterns.rules]
    # No stale SPEF
    file delete $::env(SPEF_OUT)
    # Readable inputs
    foreach f [list $::env(DB_IN) $rules] {
        if {![file readable $f]} {fail "cannot read $f"}
    }

    # Read the database
    read_db $::env(DB_IN)
    set block [ord::get_db_block]
    if {$block eq "NULL"} {fail "$::env(DB_IN) holds no block"}

    # --- Signal nets ------------------------------------------------------
    # Check signal nets only: OpenRCX skips the special nets VDD, VSS and BIAS
    # (block/flow.tcl), and no cell model has those pins.
    set routed 0; set unrouted {}
    foreach net [$block getNets] {
        if {[$net isSpecial]} continue
        if {[$net getSigType] in {POWER GROUND}} continue
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
        if {[$net getWire] eq "NULL"} {lappend unrouted [$net getName]} else {incr routed}
    }
    # Every signal net routed
    if {[llength $unrouted]} {
        fail "[llength $unrouted] signal nets have no routed wire: [lrange $unrouted 0 9]"
    }
    if {$routed == 0} {fail "no routed signal net in $::env(DB_IN)"}
    puts "block/rcx.tcl: read [file normalize $::env(DB_IN)], $routed routed signal nets"

    # --- Extraction and SPEF ----------------------------------------------
    # Typical rules, one corner
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    # Write and check SPEF
    file mkdir [file dirname $::env(SPEF_OUT)]
    write_spef $::env(SPEF_OUT)
    if {![file exists $::env(SPEF_OUT)] || [file size $::env(SPEF_OUT)] == 0} {
        fail "no SPEF written to $::env(SPEF_OUT)"
    }
    puts "block/rcx.tcl: rules [file normalize $rules]"
    puts "block/rcx.tcl: wrote [file normalize $::env(SPEF_OUT)]"
} err]} {
    fail $err
}
# Closing line
puts "block/rcx.tcl: DONE"
