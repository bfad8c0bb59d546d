# ==========================================================================
# sta.tcl   Static timing of the routed proof block
# ==========================================================================

# --- Environment ----------------------------------------------------------
# VERILOG_IN   routed netlist
# SPEF_IN      SPEF from block/rcx.tcl, or "none" for pin loads only
# STA_OUT      report folder
# LIMITS       corner tables; default signoff/isotap.limits.toml

# --- Reports in STA_OUT ---------------------------------------------------
# Read by block/sta_report.py; keep their names and forms.
# CORNER_max.rpt, CORNER_min.rpt   full paths
# CORNER_max_end.rpt               worst endpoints
# CORNER_max_fine.rpt              worst path to 0.01 ps, for a second calculation
# setup.rpt                        check_setup
# parasitics.rpt                   annotation, with SPEF only
# run.txt                          inputs and choices

# OpenSTA 3.x times scenes (mode, corner, parasitics); define_corners and read_liberty
# -corner stay only for compatibility there. Run everything under catch and end on the
# closing line "block/sta.tcl: DONE": sta exits 0 after a Tcl error.

set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} {puts stderr "block/sta.tcl: ERROR: $msg"; exit 1}

# --- Constraints ----------------------------------------------------------
# The block is combinational: one virtual clock, whose period only sets the slack; the
# arrivals are the result (doc/block-sta.md).
set period    10.0           ;# ns
set in_slew   0.05           ;# ns, every input
set out_load  0.010          ;# pF, every output
set supplies  {VDD VSS BIAS} ;# no pg_pin: untimed, unextracted

# --- Helpers --------------------------------------------------------------
# Required environment variable
proc need_env {v} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {fail "$v is not set"}
    return $::env($v)
}

# Report to file and string
proc report_to {path args} {
    sta::redirect_file_begin $path
    set rc [catch {uplevel 1 $args} err]
    sta::redirect_file_end
    if {$rc} {error $err}
    set f [open $path r]; set text [read $f]; close $f
    return $text
}

if {[catch {
    # --- Inputs -----------------------------------------------------------
    # Required inputs
    set verilog [need_env VERILOG_IN]
    set spef    [need_env SPEF_IN]
    set out     [need_env STA_OUT]
    # Delete old reports first
    foreach f [glob -nocomplain -directory $out run.txt setup.rpt parasitics.rpt *_max.rpt \
                   *_min.rpt *_max_end.rpt *_max_fine.rpt] {
        file delete $f
    }
    # Corners of the limits file
    set limits [expr {[info exists ::env(LIMITS)] && $::env(LIMITS) ne "" ? $::env(LIMITS)
                      : [file join $root signoff isotap.limits.toml]}]
    source [file join $root char corners.tcl]
    set corners [corners::read $limits]

    # --- Liberty ----------------------------------------------------------
    # One Liberty a corner
    set libname [dict create]
    foreach c $corners {
        set libs [corners::get $c lib]
        if {[llength $libs] != 1} {fail "corner $c: [llength $libs] Liberty files, want one"}
        set lib [lindex $libs 0]
        if {[file pathtype $lib] ne "absolute"} {set lib [file join $root $lib]}
        if {![file readable $lib]} {fail "corner $c: cannot read Liberty $lib"}
        # Library the file adds
        set before [lmap l [get_libs -quiet *] {get_name $l}]
        read_liberty $lib
        set new [lmap l [get_libs -quiet *] {
            set n [get_name $l]; if {$n in $before} continue; set n}]
        if {[llength $new] != 1} {fail "corner $c: $lib read to [llength $new] libraries"}
        dict set libname $c [lindex $new 0]
        dict set libfile $c $lib
    }

    # --- Netlist ----------------------------------------------------------
    # Silence warning 201, the routed netlist's BIAS connection on every cell, a pin the
    # Liberty does not have; every pin the Liberty has must be connected.
    if {![file readable $verilog]} {fail "cannot read $verilog"}
    suppress_msg 201
    read_verilog $verilog
    if {![link_design -no_black_boxes isotap_block]} {fail "link_design isotap_block failed"}
    # Cells and pins checked
    set ninst 0
    foreach inst [get_cells *] {
        incr ninst
        set cell [get_property $inst ref_name]
        foreach c $corners {
            if {[get_lib_cells -quiet [dict get $libname $c]/$cell] eq ""} {
                fail "cell $cell is not in [dict get $libname $c] (corner $c)"
            }
        }
        foreach pin [get_pins -quiet -of_objects $inst] {
            if {[get_nets -quiet -of_objects $pin] eq ""} {
                fail "[get_full_name $pin] ($cell) is not connected"
            }
        }
    }
    if {$ninst == 0} {fail "$verilog: no instances"}

    # --- Parasitics -------------------------------------------------------
    # One extraction serves every scene: the rules are typical only (block/rcx.tcl)
    file mkdir $out
    # SPEF or pin loads only
    if {$spef eq "none"} {
        set spef_note "none: pin capacitances only, no wire R or C"
    } else {
        if {![file readable $spef] || [file size $spef] == 0} {fail "cannot read SPEF $spef"}
        if {![read_spef -name blk $spef]} {fail "read_spef $spef failed"}
        set spef_note [file normalize $spef]
    }

    # --- Scenes -----------------------------------------------------------
    # One mode, one scene a corner. Define the scenes before the constraints: in this sta
    # (3.1.0) a set_load made before define_scene is lost, and the outputs load nothing.
    set_mode func
    foreach c $corners {
        if {$spef eq "none"} {
            define_scene $c -mode func -liberty [dict get $libname $c]
        } else {
            define_scene $c -mode func -liberty [dict get $libname $c] -spef blk
        }
    }

    # --- Constraints ------------------------------------------------------
    # Drop the supply ports: all_inputs and all_outputs hold the inouts too.
    set ins  [lmap p [all_inputs]  {if {[get_name $p] in $supplies} continue; set p}]
    set outs [lmap p [all_outputs] {if {[get_name $p] in $supplies} continue; set p}]
    if {![llength $ins] || ![llength $outs]} {fail "no signal inputs or outputs"}
    # Virtual clock and port constraints
    create_clock -name vclk -period $period
    set_input_delay 0 -clock vclk $ins
    set_output_delay 0 -clock vclk $outs
    set_input_transition $in_slew $ins
    set_load $out_load $outs

    # Output load in every scene
    foreach c $corners {
        foreach p $outs {
            set name [get_name $p]
            if {[get_nets -quiet $name] eq ""} {fail "output $name: no net of that name"}
            sta::redirect_string_begin
            report_net -scene $c -digits 6 $name
            set text [sta::redirect_string_end]
            if {![regexp {Pin capacitance: ([-0-9.e]+)} $text -> pc] ||
                abs($pc - $out_load) > 1e-6} {
                set got [expr {[info exists pc] ? $pc : "?"}]
                fail "scene $c: output $name loads $got pF, not $out_load"
            }
        }
    }

    if {$spef ne "none"} {
        # Every driver annotated
        set text [report_to [file join $out parasitics.rpt] \
            report_parasitic_annotation -name blk -report_unannotated]
        if {![regexp {Found (\d+) unannotated drivers} $text -> nun] ||
            ![regexp {Found (\d+) partially unannotated drivers} $text -> npart]} {
            fail "report_parasitic_annotation: unexpected output"
        }
        # Unannotated drivers listed
        set un {}
        set unwired {}
        set listing 0
        foreach line [split $text \n] {
            if {[string match "Found * unannotated drivers*" $line]} {set listing 1; continue}
            if {[string match "Found * partially*" $line]} {set listing 0; continue}
            set n [string trim $line]
            if {!$listing || $n eq "" || $n in $supplies} continue
            # Skip a driver pin with no net: spare_1's LO, left open for a metal fix, has no
            # wire to annotate. A pin on a net still counts.
            set pin [get_pins -quiet $n]
            if {[llength $pin] == 1 && [$pin net] eq "NULL"} {lappend unwired $n; continue}
            lappend un $n
        }
        if {[llength $un] || $npart > 0} {
            fail "SPEF $spef leaves nets unannotated: [lrange $un 0 9] ($npart partly)"
        }
        if {[llength $unwired]} {
            puts "block/sta.tcl: [llength $unwired] driver pins with no net, none to annotate:\
                [lrange $unwired 0 9]"
        }
    }

    # --- Reports ----------------------------------------------------------
    # check_setup: supply ports only
    set text [report_to [file join $out setup.rpt] check_setup -verbose]
    foreach line [split $text \n] {
        if {[string match "Warning:*" $line] || [string trim $line] eq ""} continue
        if {[string trim $line] ni $supplies} {fail "check_setup: $line"}
    }
    # Path reports of each corner
    foreach c $corners {
        set base [file join $out $c]
        report_checks -scenes $c -path_delay max -group_path_count 5 -endpoint_path_count 1 \
            -fields {slew capacitance input_pin fanout} -digits 3 > ${base}_max.rpt
        report_checks -scenes $c -path_delay max -group_path_count 8 -endpoint_path_count 1 \
            -format end -digits 3 > ${base}_max_end.rpt
        report_checks -scenes $c -path_delay min -group_path_count 5 -endpoint_path_count 1 \
            -fields {slew capacitance input_pin fanout} -digits 3 > ${base}_min.rpt
        # Worst path again, 0.01 ps
        report_checks -scenes $c -path_delay max -group_path_count 1 \
            -fields {slew capacitance input_pin fanout} -digits 5 > ${base}_max_fine.rpt
        # Each report holds a path
        foreach f [list ${base}_max.rpt ${base}_min.rpt] {
            set fh [open $f r]; set t [read $fh]; close $fh
            if {![string match "*data arrival time*" $t]} {fail "$f: no path reported"}
        }
    }

    # --- Run record -------------------------------------------------------
    # Inputs and choices
    set fh [open [file join $out run.txt] w]
    puts $fh "date [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"
    puts $fh "sta_version [sta::version]"
    puts $fh "limits [file normalize $limits]"
    puts $fh "sta_out [file normalize $out]"
    puts $fh "corners $corners"
    foreach c $corners {
        puts $fh "liberty $c [dict get $libfile $c] [dict get $libname $c]"
    }
    puts $fh "verilog [file normalize $verilog]"
    puts $fh "spef $spef_note"
    puts $fh "instances $ninst"
    puts $fh "ports [llength $ins] inputs, [llength $outs] outputs constrained; $supplies not"
    puts $fh "clock vclk period $period ns, set_input_delay 0, set_output_delay 0"
    puts $fh "input_transition $in_slew ns"
    puts $fh "output_load $out_load pF"
    close $fh
} err]} {
    fail $err
}
puts "block/sta.tcl: DONE [llength $corners] corners, reports in $out"
