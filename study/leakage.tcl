# ==========================================================================
# leakage.tcl   Standby leakage of each row cell and corner
# ==========================================================================

set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo char corners.tcl]
source [file join $repo char states.tcl]
source [file join $repo char netlist.tcl]
source [file join $repo study files.tcl]
source [file join $repo char libread.tcl]

# Join the message into one line: a reader may quote lines of its file.
proc fail {msg} {
    puts stderr "study/leakage.tcl: [regsub -all {\s*\n\s*} [string trim $msg] { }]"
    exit 1
}

# --- Readers ---------------------------------------------------------------
# Ports of .subckt CELL, the netlist's only subcircuit
proc subckt_ports {path cell} {
    if {[catch {
        set lines [netlist::lines $path]
        set names [netlist::names $lines]
        foreach name $names {
            if {$name ne $cell} { error "$path: subckt $name, expected $cell" }
        }
        lassign [netlist::subckt $lines $cell $path] ports
    } err]} {
        fail $err
    }
    return $ports
}

# One list of the library
proc library_var {path name} {
    if {![file readable $path]} { fail "library $path: can't read" }
    # Source it in a child interpreter, so its variables stay out of this one.
    set child [interp create]
    set rc [catch {$child eval [list source $path]} err]
    if {!$rc} { set rc [catch {$child eval [list set $name]} value] }
    interp delete $child
    if {$rc} { fail "library $path: [expr {[info exists value] ? $value : $err}]" }
    return $value
}

# Decaps of the library: {CELL NODE ...}
proc read_decaps {path} {
    set decaps [library_var $path library_decaps]
    if {[catch {llength $decaps} count] || $count % 2} {
        fail "library $path: library_decaps is not a list of cell and node pairs"
    }
    # Each cell once, node VDD or BIAS
    set seen {}
    foreach {cell node} $decaps {
        set where "library $path: decap"
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} { fail "$where \"$cell\" is no cell name" }
        if {$cell in $seen} { fail "$where $cell named twice" }
        if {$node ni {VDD BIAS}} { fail "$where $cell: node $node is not VDD or BIAS" }
        lappend seen $cell
    }
    return $decaps
}

# The kit's counterparts of the library: {CELL KITCELL ...}
proc read_kit_pairs {path} {
    set pairs [library_var $path library_kit]
    if {[catch {llength $pairs} count] || $count % 2} {
        fail "library $path: library_kit is not a list of cell and kit cell pairs"
    }
    # Each cell once, both whole names
    set seen {}
    foreach {cell kit} $pairs {
        set where "library $path: kit pair"
        foreach name [list $cell $kit] {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { fail "$where \"$name\" is no cell name" }
        }
        if {$cell in $seen} { fail "$where: $cell named twice" }
        lappend seen $cell
    }
    return $pairs
}

# Width and height of MACRO NAME in a LEF file, um
proc lef_size {path macro} {
    set text [slurp $path LEF]
    set found 0
    set inside 0
    set sizes {}
    foreach line [split $text \n] {
        set tok [regexp -all -inline {\S+} $line]
        if {[lindex $tok 0] eq "MACRO" && [lindex $tok 1] eq $macro} {
            if {$found} { fail "LEF [show $path]: MACRO $macro twice" }
            set found 1
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[lindex $tok 0] eq "END" && [lindex $tok 1] eq $macro} { set inside 0; continue }
        if {[lindex $tok 0] eq "SIZE"} {
            if {[llength $tok] != 5 || [lindex $tok 2] ne "BY" || [lindex $tok 4] ne ";"
                    || ![string is double -strict [lindex $tok 1]]
                    || ![string is double -strict [lindex $tok 3]]} {
                fail "LEF [show $path]: MACRO $macro: can't read \"[string trim $line]\""
            }
            if {!([lindex $tok 1] > 0 && [lindex $tok 3] > 0)} {
                fail "LEF [show $path]: MACRO $macro: SIZE [lindex $tok 1] BY [lindex $tok 3]\
                    is not positive"
            }
            lappend sizes [list [lindex $tok 1] [lindex $tok 3]]
        }
    }
    if {!$found} { fail "LEF [show $path]: no MACRO $macro" }
    if {$inside} { fail "LEF [show $path]: MACRO $macro has no END $macro" }
    if {[llength $sizes] != 1} {
        fail "LEF [show $path]: MACRO $macro has [llength $sizes] SIZE statements"
    }
    return [lindex $sizes 0]
}

# Commit and changed sources
proc source_commit {} {
    global repo env
    # Keep git from writing its index: a run copy may point GIT_DIR at another tree's.
    set env(GIT_OPTIONAL_LOCKS) 0
    if {[catch {exec git -C $repo rev-parse --short=12 HEAD 2>/dev/null} head]} {
        return "no commit, outside a git work tree"
    }
    if {[catch {exec git -C $repo status --porcelain --untracked-files=all -- \
            study char cells template signoff 2>/dev/null} status]} {
        fail "git status: $status"
    }
    # Changed files, eight named
    set dirty {}
    foreach line [split $status \n] {
        if {$line ne ""} { lappend dirty [string range $line 3 end] }
    }
    if {$dirty eq {}} { return "commit $head" }
    set shown [join [lrange $dirty 0 7] ", "]
    if {[llength $dirty] > 8} { append shown " and [expr {[llength $dirty] - 8}] more" }
    return "commit $head with a work tree that differs in $shown"
}

# --- Liberty ---------------------------------------------------------------
# Header thresholds of delay and slew
set lib_thresholds {
    input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
    output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
    slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
}

# Library group of a Liberty file, read once
proc liberty {path} {
    global liberty_of
    if {![info exists liberty_of($path)]} {
        if {[catch {libread::one [libread::read $path] library * $path} lib]} { fail $lib }
        set liberty_of($path) $lib
    }
    return $liberty_of($path)
}

# Header thresholds of a Liberty file: {NAME VALUE ...}; its units must be ns and pF.
proc liberty_header {path} {
    global lib_thresholds
    set lib [liberty $path]
    if {[catch {
        set time [string tolower [libread::unquote [libread::attr $lib time_unit $path]]]
        set load [string tolower [libread::attr $lib capacitive_load_unit $path]]
        set out {}
        foreach name $lib_thresholds {
            set v [libread::attr $lib $name $path]
            if {![string is double -strict $v]} { error "$path: $name \"$v\" is no number" }
            lappend out $name $v
        }
    } err]} {
        fail $err
    }
    if {$time ne "1ns"} { fail "Liberty [show $path]: time_unit $time, not 1ns" }
    if {$load ne {1 pf}} { fail "Liberty [show $path]: capacitive_load_unit ($load), not (1, pf)" }
    return $out
}

# Our Liberty of a corner: its lib key
proc our_liberty {corner} {
    global repo
    set libs [corners::get $corner lib]
    if {[llength $libs] != 1} { fail "corner $corner: lib names [llength $libs] files, not one" }
    return [file join $repo [lindex $libs 0]]
}

# The kit's Liberty of a corner: the same process, supply and temperature
proc kit_liberty {corner} {
    global kitdir
    set process [corners::get $corner process]
    set names {tt typ ss slow ff fast}
    if {![dict exists $names $process]} { fail "corner $corner: process $process has no kit Liberty" }
    set temp [corners::get $corner temp]
    if {![string is integer -strict $temp]} {
        fail "corner $corner: temperature $temp has no kit Liberty"
    }
    set temp [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    set vdd [string map {. p} [format %.2f [corners::get $corner vdd]]]
    return [file join $kitdir lib sg13g2_stdcell_[dict get $names $process]_${vdd}V_${temp}C.lib]
}

# Direction of each pin of a Liberty cell: {PIN DIRECTION ...}
proc liberty_pins {body path} {
    set out {}
    foreach pin [libread::groups $body pin] {
        if {[catch {libread::attr [lindex $pin 3] direction $path} dir]} { fail $dir }
        lappend out [libread::unquote [lindex $pin 2 0]] [libread::unquote $dir]
    }
    return $out
}

# --- Formats ---------------------------------------------------------------
# Six or four digits
proc g6 {x} {
    if {$x == 0} { return 0 }
    return [format %.6g $x]
}

proc g4 {x} {
    if {$x == 0} { return 0 }
    return [format %.4g $x]
}

# --- Operating points ------------------------------------------------------
# Keep this deck apart from char/char.tcl's: the study is the independent run that
# checks/leakage_agreement.py holds the Liberty against.

# One deck a cell, corner; a decap's deck adds the AC run on its node's source
proc run_cell {cell corner netlist inputs ports rundir {node ""} {rails {VDD VSS BIAS}}} {
    set vdd    [corners::get $corner vdd]
    set bias   [corners::bias_v $corner]
    set supply [dict create VDD $vdd VSS 0 BIAS $bias]
    set states [states::enumerate $inputs]

    # Run folder
    file delete -force $rundir
    file mkdir $rundir
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} { fail "the kit's .spiceinit $spiceinit: can't read" }
    file copy $spiceinit [file join $rundir .spiceinit]
    file copy $netlist [file join $rundir $cell.spice]

    # Deck of operating points
    set d {}
    lappend d "* isotap leakage study: $cell at corner $corner (study/leakage.tcl)"
    lappend d ".lib cornerMOSlv.lib [corners::model_lib $corner]"
    lappend d ".lib cornerDIO.lib [corners::diode_lib $corner]"
    lappend d ".include $cell.spice"
    # Lower gmin: the default 1e-12 adds 1 pA per volt per junction element, far above a
    # cell's leakage.
    lappend d ".option gmin=1e-15"
    lappend d ".temp [corners::get $corner temp]"
    lappend d "xdut $ports $cell"
    # Sources vsup_RAIL and vin_PIN
    set sources {}
    foreach rail $rails {
        set ac [expr {$rail eq $node ? " ac 1" : ""}]
        lappend d "vsup_$rail $rail 0 dc [dict get $supply $rail]$ac"
        lappend sources [string tolower "vsup_$rail"]
    }
    foreach pin $inputs {
        lappend d "vin_$pin $pin 0 dc 0"
        lappend sources [string tolower "vin_$pin"]
    }
    lappend d ".control"
    lappend d "set num_threads=1"
    lappend d "set rndseed=1"
    lappend d "set numdgt=15"
    set k 0
    foreach state $states {
        foreach {pin bit} [lindex $state 1] {
            lappend d "alter vin_$pin dc=[expr {$bit ? $vdd : 0}]"
        }
        lappend d "echo @state $k"
        # Destroy the vectors first, so none of an earlier state stands in for a failed
        # operating point.
        lappend d "destroy all"
        lappend d "op"
        lappend d "echo @plot \$curplot"
        lappend d "print [join [lmap s $sources {set s "$s#branch"}] { }]"
        incr k
    }
    lappend d "echo @done"
    # Decap: 1 V AC on the node's source, current into VSS's
    if {$node ne ""} {
        lappend d "destroy all"
        lappend d "ac lin 1 $::ac_freq $::ac_freq"
        lappend d "echo @ac \$curplot"
        lappend d "print real(frequency) imag(vsup_vss#branch)"
        lappend d "echo @acdone"
    }
    lappend d ".endc"
    lappend d ".end"
    set deck [file join $rundir leakage.cir]
    set f [open $deck w]
    puts $f [join $d \n]
    close $f

    # Run ngspice
    set log [file join $rundir ngspice.log]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $rundir
    set rc [catch {exec ngspice -b leakage.cir </dev/null >$log 2>@1} err]
    cd $here
    set text [slurp $log "ngspice log"]
    if {$rc} { fail "$cell $corner: ngspice failed ($err), see $log" }
    # Errors and warnings
    foreach line [split $text \n] {
        set bad {error|aborted|singular|no such vector|not found|can't|cannot|warning}
        if {[regexp -nocase $bad $line]} {
            fail "$cell $corner: ngspice: [string trim $line] (see $log)"
        }
    }

    # Read back each state
    set cur -1
    array set val {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^@state (\d+)$} $line -> k]} { set cur $k; continue }
        if {$line eq "@done"} { set cur -1; continue }
        if {$cur >= 0 && [regexp {^@plot (\S+)$} $line -> plot]} {
            if {![string match op* $plot]} {
                fail "$cell $corner: state $cur: no operating point (plot $plot), see $log"
            }
            set val($cur,plot) $plot
            continue
        }
        if {$cur >= 0 && [regexp {^(\S+)#branch = (\S+)$} $line -> src v]} {
            if {![string is double -strict $v]} {
                fail "$cell $corner: ngspice printed $src = $v (see $log)"
            }
            set val($cur,$src) $v
        }
    }
    if {[string first "@done" $text] < 0} { fail "$cell $corner: ngspice stopped early, see $log" }
    # Decap capacitance to VSS, fF
    set cap ""
    if {$node ne ""} {
        if {![regexp {\n@ac (\S+)\n(.*)\n@acdone} $text -> plot ac]} {
            fail "$cell $corner: no AC run, see $log"
        }
        if {![string match ac* $plot]} { fail "$cell $corner: no AC run (plot $plot), see $log" }
        if {![regexp -line {^real\(frequency\) = (\S+)$} $ac -> f]
                || ![regexp -line {^imag\(vsup_vss#branch\) = (\S+)$} $ac -> im]
                || ![string is double -strict $f] || ![string is double -strict $im]} {
            fail "$cell $corner: AC currents not read, see $log"
        }
        if {abs($f - $::ac_freq) > 1e-6 * $::ac_freq} {
            fail "$cell $corner: AC run at $f Hz, see $log"
        }
        # Take C from VSS's current: 1 V on the node drives j 2 pi f C into VSS.
        set cap [expr {$im / (2 * acos(-1) * $f) * 1e15}]
        if {!($cap > 0)} {
            fail "$cell $corner: capacitance [g6 $cap] fF to VSS is not positive, see $log"
        }
    }

    # Power of each state
    set rows {}
    set k 0
    foreach state $states {
        lassign $state when bits
        if {![info exists val($k,plot)]} {
            fail "$cell $corner: state $k: no operating point, see $log"
        }
        foreach s $sources {
            if {![info exists val($k,$s)]} {
                fail "$cell $corner: no current of $s in state $k, see $log"
            }
        }
        # Supplies, then input drivers
        set p 0.0
        set iin 0.0
        foreach rail $rails {
            set p [expr {$p + [dict get $supply $rail] * $val($k,[string tolower vsup_$rail])}]
        }
        foreach {pin bit} $bits {
            set v [expr {$bit ? $vdd : 0.0}]
            set ii $val($k,[string tolower vin_$pin])
            set p [expr {$p + $v * $ii}]
            set iin [expr {$iin + $ii}]
        }
        # Negate the sum: a source that delivers power carries negative current, so
        # -sum(V x I) is the power taken.
        set p [expr {-$p * 1e12}]
        # State, power pW, currents pA; no BIAS current without a BIAS source
        set ibias [expr {"BIAS" in $rails ? $val($k,vsup_bias) * 1e12 : ""}]
        lappend rows [list $when $p \
            [expr {$val($k,vsup_vdd) * 1e12}] [expr {$val($k,vsup_vss) * 1e12}] \
            $ibias [expr {$iin * 1e12}]]
        incr k
    }
    return [list $rows $cap]
}

# --- Command line ----------------------------------------------------------
set usage "usage: tclsh study/leakage.tcl \[-limits FILE\] \[-library FILE\] \[-netlists DIR\]\
    \[-verilog DIR\] \[-lef DIR\] \[-kit DIR\] OUTDIR CELL \[CELL ...\]"
# Defaults and options
set limits  [file join $repo signoff isotap.limits.toml]
set library [file join $repo cells library.tcl]
set netdir  [file join $repo build extracted]
set vdir    [file join $repo cells]
set lefdir  [file join $repo lef]
set kitdir  ""
study_command_line study/leakage.tcl $usage {-limits limits -library library -netlists netdir
    -verilog vdir -lef lefdir -kit kitdir}
# Delete the results first: a failed run leaves none behind, not even an older one.
set results {leakage.csv leakage-table.md decap.csv kit.csv}
file delete -force {*}[lmap name $results {file join $outdir $name}]
# Kit, ngspice, corners
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
if {[auto_execok ngspice] eq ""} { fail "ngspice: not on PATH" }
if {[catch {corners::read $limits} corner_names]} { fail $corner_names }
# The kit's standard cells
if {$kitdir eq ""} { set kitdir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell] }
set kitdir [file normalize $kitdir]
set kit_cdl [file join $kitdir cdl sg13g2_stdcell.cdl]
set kit_lef [file join $kitdir lef sg13g2_stdcell.lef]
# Decaps and their nodes, the kit's counterparts
set decaps [read_decaps $library]
set kit_pairs [read_kit_pairs $library]
# AC frequency of the decap capacitance, Hz
set ac_freq 1e6

# --- Cells -----------------------------------------------------------------
# Check every input first
array set cellinfo {}
foreach cell $cells {
    set v [file join $vdir $cell $cell.v]
    set net [file join $netdir $cell.spice]
    if {![file readable $v]} { fail "$cell: Verilog $v missing" }
    if {![file readable $net]} { fail "$cell: netlist $net missing" }
    if {[catch {states::verilog_pins $v $cell} pins]} { fail $pins }
    lassign $pins inputs outputs
    set ports [subckt_ports $net $cell]
    # Refuse ports that differ only in case: ngspice node names are case-blind, so A and a
    # would be one node.
    if {[llength [lsort -unique [string tolower $ports]]] != [llength $ports]} {
        fail "$net: ports $ports: two differ only in case"
    }
    # Rails and pins against ports
    foreach rail {VDD VSS BIAS} {
        if {$rail ni $ports} { fail "$net: .subckt $cell has no $rail port" }
    }
    foreach pin $inputs {
        if {$pin ni $ports} { fail "$cell: input $pin of $v is no port of $net" }
    }
    foreach p $ports {
        if {$p ni {VDD VSS BIAS} && $p ni $inputs && $p ni $outputs} {
            fail "$cell: port $p of $net is no rail and no pin of $v"
        }
    }
    # A decap has no input: one state, one standby current
    set node [expr {[dict exists $decaps $cell] ? [dict get $decaps $cell] : ""}]
    if {$node ne "" && $inputs ne {}} { fail "$cell: a decap with inputs $inputs" }
    set cellinfo($cell) [list $net $inputs $ports $node $outputs]
}

# --- Kit counterparts ------------------------------------------------------
# Input slew, ns, and output load, pF, of the delay comparison
set kit_slew 0.1
set kit_load 0.01
# Cells of the command line with a pair, in its order
set kit_cells [lmap cell $cells {if {![dict exists $kit_pairs $cell]} continue; set cell}]
# Liberty files of each corner, their thresholds alike
array set kitinfo {}
if {$kit_cells ne {}} {
    set header {}
    set first ""
    foreach corner $corner_names {
        set libfile(ours,$corner) [our_liberty $corner]
        set libfile(kit,$corner) [kit_liberty $corner]
        foreach path [list $libfile(ours,$corner) $libfile(kit,$corner)] {
            if {![file readable $path]} { fail "corner $corner: Liberty [show $path]: can't read" }
            set h [liberty_header $path]
            if {$first eq ""} {
                set header $h
                set first $path
                continue
            }
            foreach {name v} $h {
                if {[dict get $header $name] != $v} {
                    fail "Liberty [show $path]: $name $v, but [dict get $header $name] in [show $first]"
                }
            }
        }
    }
    # Delay threshold, one for input and output, rise and fall; slew thresholds the same for
    # rise and fall
    foreach {name names} {
        delay {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
               output_threshold_pct_fall}
        lower {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall}
        upper {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall}
    } {
        set pct($name) [dict get $header [lindex $names 0]]
        foreach n $names {
            if {[dict get $header $n] != $pct($name)} {
                fail "Liberty [show $first]: $n [dict get $header $n], not [lindex $names 0] $pct($name)"
            }
        }
    }
    set derate [dict get $header slew_derate_from_library]
    # The kit's netlist
    if {[catch {netlist::lines $kit_cdl} cdl_lines]} { fail "kit CDL [show $kit_cdl]: can't read" }
}
foreach cell $kit_cells {
    set kit [dict get $kit_pairs $cell]
    lassign $cellinfo($cell) net inputs ports node outputs
    # Kit ports: its rails, our inputs by name, its outputs ours by position
    if {[catch {netlist::subckt $cdl_lines $kit [show $kit_cdl]} found]} { fail $found }
    lassign $found kports klines
    if {[llength [lsort -unique [string tolower $kports]]] != [llength $kports]} {
        fail "kit CDL: .subckt $kit ports $kports: two differ only in case"
    }
    foreach p [list VDD VSS {*}$inputs] {
        if {$p ni $kports} { fail "kit CDL: .subckt $kit has no port $p, as $cell has" }
    }
    set kouts [lmap p $kports {if {$p in [list VDD VSS {*}$inputs]} continue; set p}]
    if {[llength $kouts] != [llength $outputs]} {
        fail "kit CDL: .subckt $kit outputs [list $kouts] are not one to one with $cell's\
            [list $outputs]"
    }
    set outmap {}
    foreach o $outputs k $kouts { dict set outmap $o $k }
    # Area
    set size(ours) [lef_size [file join $lefdir $cell.lef] $cell]
    set size(kit)  [lef_size $kit_lef $kit]
    # Delay of each arc and corner, both libraries
    set delays {}
    foreach corner $corner_names {
        foreach side {ours kit} name [list $cell $kit] {
            set path $libfile($side,$corner)
            set lib($side) [liberty $path]
            if {[catch {libread::one $lib($side) cell $name [show $path]} body($side)]} {
                fail "Liberty $body($side)"
            }
            # Pins as the Verilog's and the kit's CDL's
            set want [expr {$side eq "ours" ? $outputs : $kouts}]
            set dirs [liberty_pins $body($side) $path]
            foreach {pins dir} [list $inputs input $want output] {
                foreach p $pins {
                    if {![dict exists $dirs $p] || [dict get $dirs $p] ne $dir} {
                        fail "Liberty [show $path]: $name has no $dir pin $p"
                    }
                }
            }
            if {[catch {libread::arcs $body($side) [show $path] $name} arcs($side)]} {
                fail $arcs($side)
            }
        }
        # Each arc in both, the same sense
        foreach {side other} {ours kit kit ours} {
            set map [expr {$side eq "ours" ? $outmap : [lreverse $outmap]}]
            set name [expr {$side eq "ours" ? $cell : $kit}]
            set oname [expr {$side eq "ours" ? $kit : $cell}]
            foreach arc $arcs($side) {
                lassign $arc from to sense
                if {![dict exists $map $to]} {
                    fail "Liberty [show $libfile($side,$corner)]: $name arc $from->$to: $to is no output"
                }
                set oto [dict get $map $to]
                set match [lmap a $arcs($other) {
                    if {[lrange $a 0 1] ne [list $from $oto]} continue
                    set a
                }]
                if {[llength $match] != 1} {
                    fail "Liberty [show $libfile($other,$corner)]: $oname has [llength $match] arcs\
                        $from->$oto, as $name $from->$to"
                }
                if {[lindex $match 0 2] ne $sense} {
                    fail "Liberty [show $libfile($other,$corner)]: $oname $from->$oto is\
                        [lindex $match 0 2], $name $from->$to $sense"
                }
            }
        }
        # Delay at the stated slew and load
        foreach arc $arcs(ours) {
            lassign $arc from to sense obody
            set kto [dict get $outmap $to]
            set karc [lindex [lmap a $arcs(kit) {
                if {[lrange $a 0 1] ne [list $from $kto]} continue
                lindex $a 3
            }] 0]
            set row [list $corner $from $to $kto]
            foreach table {cell_rise cell_fall} {
                foreach side {ours kit} b [list $obody $karc] name [list $cell $kit] {
                    set path $libfile($side,$corner)
                    if {[catch {libread::lookup $lib($side) $b $table [show $path] $name \
                            $kit_slew $kit_load} got]} {
                        fail $got
                    }
                    set value $got
                    if {!($value > 0)} {
                        fail "Liberty [show $path]: $name $from $table [g6 $value] ns is not positive"
                    }
                    lappend row $value
                }
            }
            lappend delays $row
        }
    }
    # Kit subcircuit, its M lines made X lines
    set kitinfo($cell) [list $kit $kports [netlist::m_to_x $klines] $size(ours) $size(kit) \
        $delays $outmap]
}

# --- Runs ------------------------------------------------------------------
file mkdir $outdir
# Each cell at each corner
set csv {}
lappend csv "cell,corner,state,power_pw,i_vdd_pa,i_vss_pa,i_bias_pa,i_inputs_pa"
set dcsv {}
lappend dcsv "cell,corner,node,cap_ff,i_pa,ff_per_na"
array set result {}
array set decap {}
foreach cell $cells {
    lassign $cellinfo($cell) net inputs ports node
    foreach corner $corner_names {
        lassign [run_cell $cell $corner $net $inputs $ports \
            [file join $outdir run $cell-$corner] $node] rows cap
        set result($cell,$corner) $rows
        foreach r $rows {
            lassign $r state p ivdd ivss ibias iin
            lappend csv [join [list $cell $corner $state \
                [g6 $p] [g6 $ivdd] [g6 $ivss] [g6 $ibias] [g6 $iin]] ,]
        }
        if {$node eq ""} continue
        # Leakage current, pA: standby P / VDD, or the current taken from BIAS
        lassign [lindex $rows 0] state p ivdd ivss ibias iin
        if {$node eq "VDD"} {
            set i [expr {$p / [corners::get $corner vdd]}]
        } else {
            set i [expr {-$ibias}]
        }
        if {!($i > 0)} {
            fail "$cell $corner: leakage current [g6 $i] pA is not positive, so no\
                capacitance per leakage current"
        }
        set ratio [expr {$cap / ($i / 1000.0)}]
        set decap($cell,$corner) [list $cap $i $ratio]
        lappend dcsv [join [list $cell $corner $node [g6 $cap] [g6 $i] [g6 $ratio]] ,]
    }
}
# The kit's counterparts: the same deck, no BIAS source
set kcsv {}
lappend kcsv "cell,kit_cell,corner,state,power_pw,i_vdd_pa,i_vss_pa,i_inputs_pa"
foreach cell $kit_cells {
    lassign $cellinfo($cell) net inputs
    lassign $kitinfo($cell) kit kports klines
    set kitnet [file join $outdir run kit-$kit.spice]
    set f [open $kitnet w]
    puts $f [join $klines \n]
    close $f
    foreach corner $corner_names {
        lassign [run_cell $kit $corner $kitnet $inputs $kports \
            [file join $outdir run kit-$kit-$corner] "" {VDD VSS}] rows
        set kitresult($cell,$corner) $rows
        foreach r $rows {
            lassign $r state p ivdd ivss ibias iin
            if {!($p > 0)} { fail "$kit $corner: state \"$state\": power [g6 $p] pW is not positive" }
            lappend kcsv [join [list $cell $kit $corner $state \
                [g6 $p] [g6 $ivdd] [g6 $ivss] [g6 $iin]] ,]
        }
    }
}
set csvtext [join $csv \n]
set dcsvtext [join $dcsv \n]
set kcsvtext [join $kcsv \n]

# --- Table -----------------------------------------------------------------
# ngspice version
set ver "ngspice"
catch {regexp {ngspice-[0-9.]+} [exec ngspice -v </dev/null] ver}
# Command that reproduces it
if {$command eq [list tclsh study/leakage.tcl build/study {*}$cells]} {
    set run "`make leakage-table`, which runs `$command`"
    set csvname doc/leakage-table.csv
    set dcsvname doc/leakage-table-decap.csv
    set kcsvname doc/leakage-table-kit.csv
} else {
    set run "`$command`"
    set csvname [from_repo $outdir]/leakage.csv
    set dcsvname [from_repo $outdir]/decap.csv
    set kcsvname [from_repo $outdir]/kit.csv
}
# Title, definition, corners
set t {}
lappend t "# Standby leakage of the row cells"
lappend t ""
lappend t "Generated by study/leakage.tcl with $ver, from the repository root:"
lappend t "$run."
lappend t "Sources: [source_commit]. Every figure below is from that run."
lappend t ""
lappend t "## 1 Definition"
lappend t ""
lappend t "Standby leakage is the DC power of a cell with its inputs held at a rail and its outputs"
lappend t "open, at an operating point of the netlist that signoff extracts, gmin 1e-15. Power"
lappend t "P = -sum(V x I) over every voltage source: VDD, VSS, BIAS and each input's driver, through"
lappend t "which gate tunnelling current leaves; standby current I = P / VDD of the corner. A state"
lappend t "is the Liberty \`when\` of the Verilog model's inputs, first input the most significant;"
lappend t "\"-\": no input. An antenna cell's state A is its dantenna's reverse current, !A its"
lappend t "dpantenna's; the diode table (doc/diode-table.md) splits them by device, perimeter and area."
lappend t ""
lappend t "## 2 Corners"
lappend t ""
lappend t "The corners are the specification's (signoff/isotap.limits.toml); BIAS is held at half the"
lappend t "supply, a bench parameter (char/corners.tcl)."
lappend t ""
lappend t "| corner | models | VDD (V) | T (C) | BIAS (V) |"
lappend t "|---|---|---|---|---|"
foreach corner $corner_names {
    lappend t "| $corner | [corners::model_lib $corner], [corners::diode_lib $corner] | [corners::get $corner vdd] |\
        [corners::get $corner temp] | [corners::bias_v $corner] |"
}
lappend t ""
lappend t "## 3 Leakage by cell and state"
lappend t ""
lappend t "The table gives each cell's standby current and power in each input state at every corner,"
lappend t "the cells in the order of the command line; $csvname holds the same run's currents"
lappend t "source by source."
lappend t ""
# Cell and state rows
set head "| cell | state |"
set rule "|---|---|"
foreach corner $corner_names {
    append head " $corner I (nA) | $corner P (pW) |"
    append rule "---:|---:|"
}
lappend t $head
lappend t $rule
foreach cell $cells {
    set first $result($cell,[lindex $corner_names 0])
    for {set i 0} {$i < [llength $first]} {incr i} {
        set state [lindex $first $i 0]
        set line "| $cell | [expr {$state eq {} ? {-} : "`$state`"}] |"
        foreach corner $corner_names {
            set p [lindex $result($cell,$corner) $i 1]
            append line " [g4 [expr {$p / [corners::get $corner vdd] / 1000.0}]] | [g4 $p] |"
        }
        lappend t $line
    }
}

# --- Decap table -----------------------------------------------------------
set shown {}
foreach cell $cells {
    if {[lindex $cellinfo($cell) 3] ne ""} { lappend shown $cell }
}
lappend t ""
lappend t "## 4 Decap capacitance"
lappend t ""
if {$shown eq {}} {
    lappend t "No cell of the command line is a decap of [from_repo $library] (library_decaps), so"
    lappend t "no decap capacitance per leakage current is given."
} else {
    lappend t "The table gives each decap's capacitance, leakage current and decap capacitance per"
    lappend t "leakage current at every corner, the decaps in the order of the command line. C is the"
    set mhz [g4 [expr {$ac_freq / 1e6}]]
    lappend t "capacitance between the decap's node and VSS, from an AC run at $mhz MHz in the same"
    lappend t "deck, 1 V on the node's source and every other rail held as in section 3:"
    lappend t "C = Im(I(VSS)) / (2 pi f). The leakage current I is the standby current of section 3"
    lappend t "(P / VDD) for a VDD decap, and the current taken from BIAS for a BIAS decap."
    lappend t "$dcsvname holds the same figures."
    lappend t ""
    set head "| cell | node | I |"
    set rule "|---|---|---|"
    foreach corner $corner_names {
        append head " $corner C (fF) | $corner I (pA) | $corner C/I (fF/nA) |"
        append rule "---:|---:|---:|"
    }
    lappend t $head
    lappend t $rule
    foreach cell $shown {
        set node [lindex $cellinfo($cell) 3]
        set line "| $cell | $node | [expr {$node eq {VDD} ? {P / VDD} : {from BIAS}}] |"
        foreach corner $corner_names {
            lassign $decap($cell,$corner) cap i ratio
            append line " [g4 $cap] | [g4 $i] | [g4 $ratio] |"
        }
        lappend t $line
    }
}

# --- Kit comparison --------------------------------------------------------
# Ratio of ours to the kit's
proc ratio {ours kit} {
    return [g4 [expr {double($ours) / $kit}]]
}

set kitsrc [show $kitdir]
lappend t ""
lappend t "## 5 Kit comparison"
lappend t ""
if {$kit_cells eq {}} {
    lappend t "No cell of the command line has a counterpart in [from_repo $library] (library_kit), so"
    lappend t "no cell is compared with the kit's."
} else {
    lappend t "Each cell of the command line that has a counterpart in\
        [from_repo $library] (library_kit)"
    lappend t "stands beside that kit cell, in the order of the command line. The kit's files are read"
    lappend t "from $kitsrc: lef/sg13g2_stdcell.lef for the area, lib/ for the"
    lappend t "delay and cdl/sg13g2_stdcell.cdl for the leakage. Every figure below is from the run"
    lappend t "named at the top of this document."
    lappend t ""
    lappend t "The table names the Liberty files read at each corner; the kit's file is the one of the"
    lappend t "corner's process, supply and temperature."
    lappend t ""
    lappend t "| corner | isotap Liberty | kit Liberty |"
    lappend t "|---|---|---|"
    foreach corner $corner_names {
        lappend t "| $corner | [show $libfile(ours,$corner)] | [show $libfile(kit,$corner)] |"
    }
    lappend t ""
    set slew [g6 $kit_slew]
    set load [g6 $kit_load]
    lassign [lmap k {delay lower upper} {g6 $pct($k)}] delay lower upper
    lappend t "Area is the LEF SIZE, ours from [from_repo $lefdir]/CELL.lef. Delay is each arc's cell_rise"
    lappend t "and cell_fall at input slew $slew ns and output load $load pF, read by bilinear"
    lappend t "interpolation of the table as OpenSTA reads it. Every Liberty file read states in its"
    lappend t "header delay from $delay% of the input swing to $delay% of the output swing, and slew"
    lappend t "from $lower% to $upper% of the swing (slew_derate_from_library [g6 $derate])."
    lappend t ""
    lappend t "Leakage is the kit's cell simulated again in this study's deck, with the definition,"
    lappend t "gmin, sources and states of section 1 at the corners of section 2, from the kit's CDL"
    lappend t "with its M lines made X lines (the kit's MOS models are subcircuits). The kit's cell has"
    lappend t "no BIAS port: it takes its own rails and the same inputs, its outputs open, while ours"
    lappend t "has BIAS held as in section 2. The kit's CDL gives its transistors no source and drain"
    lappend t "areas or perimeters and leaves pre_layout at the models' default 1; our extracted"
    lappend t "netlists give the areas and pre_layout=0. The kit's Liberty leakage is not used: it is"
    lappend t "taken at the default gmin 1e-12. Ratio: ours / the kit's. $kcsvname holds the"
    lappend t "kit cells' currents source by source."
    set n 0
    foreach cell $kit_cells {
        lassign $cellinfo($cell) net inputs
        lassign $kitinfo($cell) kit kports klines osize ksize delays outmap
        set pins [join [lmap {o k} $outmap {set o "$o as the kit's $k"}] ", "]
        lappend t ""
        lappend t "### 5.[incr n] $cell and $kit"
        lappend t ""
        set what "area, delay and leakage"
        if {$delays eq {}} { set what "area and leakage (no arc, so no delay)" }
        lappend t "The table gives $cell against the kit's $kit, output $pins:"
        lappend t "$what."
        lappend t ""
        lappend t "| figure | corner | $cell | $kit | ratio |"
        lappend t "|---|---|---:|---:|---:|"
        lassign $osize ow oh
        lassign $ksize kw kh
        lappend t "| width x height (um) | - | [g6 $ow] x [g6 $oh] | [g6 $kw] x [g6 $kh] | - |"
        set oa [expr {$ow * $oh}]
        set ka [expr {$kw * $kh}]
        lappend t "| area (um2) | - | [g4 $oa] | [g4 $ka] | [ratio $oa $ka] |"
        foreach row $delays {
            lassign $row corner from to kto orise krise ofall kfall
            foreach table {cell_rise cell_fall} o [list $orise $ofall] k [list $krise $kfall] {
                lappend t "| $from->$to $table (ns) | $corner | [g4 $o] | [g4 $k] | [ratio $o $k] |"
            }
        }
        foreach corner $corner_names {
            foreach r $result($cell,$corner) k $kitresult($cell,$corner) {
                set state [lindex $r 0]
                set label [expr {$state eq {} ? "leakage (pW)" : "leakage `$state` (pW)"}]
                set op [lindex $r 1]
                set kp [lindex $k 1]
                lappend t "| $label | $corner | [g4 $op] | [g4 $kp] | [ratio $op $kp] |"
            }
        }
    }
}

# --- Results ---------------------------------------------------------------
# Write all, then move all
write_results $outdir [list leakage.csv $csvtext leakage-table.md [join $t \n] \
    decap.csv $dcsvtext kit.csv $kcsvtext]
puts "study/leakage.tcl: [llength $cells] cells x [llength $corner_names] corners ->\
    [join [lmap name $results {file join $outdir $name}] {, }]"
