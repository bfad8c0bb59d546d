# Wire parasitics of the routed proof block: OpenRCX on the routed database, written as
# SPEF for block/sta.tcl.
#   DB_IN=build/block/isotap_block.odb SPEF_OUT=build/block-sta/isotap_block.spef \
#     openroad -no_init -exit block/rcx.tcl
# Environment: PDK_ROOT, DB_IN, SPEF_OUT.
# The rules are the kit's own (libs.tech/librelane/openrcx/IHP_rcx_patterns.rules, the file
# the kit's LibreLane configuration uses as its "nom_*" rule set; ORFS ships the same file).
# They stand for the typical interconnect: their wire resistances are the RPSQ of the kit's
# sg13g2_typ.itf over the minimum width (Metal1 0.110 ohm/sq / 0.16 um, Metal2-5 0.088 / 0.20).
# The kit's max and min rule files are commented out in that configuration as untried, so
# ss_hot (res, cap = wcs in signoff/isotap.limits.toml) gets typical wires too; the report
# and signoff/pending say so.
# openroad goes on after a Tcl error under -exit, so every step is caught and the script
# ends with a marker line that the callers look for.

proc fail {msg} {puts stderr "block/rcx.tcl: ERROR: $msg"; exit 1}

if {[catch {
    foreach v {DB_IN SPEF_OUT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {fail "$v is not set"}
    }
    if {![info exists ::env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
    set rules [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech librelane openrcx IHP_rcx_patterns.rules]
    file delete $::env(SPEF_OUT)
    foreach f [list $::env(DB_IN) $rules] {
        if {![file readable $f]} {fail "cannot read $f"}
    }

    read_db $::env(DB_IN)
    set block [ord::get_db_block]
    if {$block eq "NULL"} {fail "$::env(DB_IN) holds no block"}

    # Only signal nets: VDD, VSS and BIAS are special nets (block/flow.tcl), which OpenRCX
    # skips, and no cell model has those pins.
    set routed 0; set unrouted {}
    foreach net [$block getNets] {
        if {[$net isSpecial]} continue
        if {[$net getSigType] in {POWER GROUND}} continue
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
        if {[$net getWire] eq "NULL"} {lappend unrouted [$net getName]} else {incr routed}
    }
    if {[llength $unrouted]} {fail "[llength $unrouted] signal nets have no routed wire: [lrange $unrouted 0 9]"}
    if {$routed == 0} {fail "no routed signal net in $::env(DB_IN)"}
    puts "block/rcx.tcl: read [file normalize $::env(DB_IN)], $routed routed signal nets"

    # Rules file, then extraction and SPEF
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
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
puts "block/rcx.tcl: DONE"
