#!/usr/bin/env tclsh
# Leakage study: standby leakage of each row cell at each corner of the locked
# specification, from DC operating points of the netlist signoff extracts.
#
#   tclsh study/leakage.tcl [-limits FILE] [-netlists DIR] [-verilog DIR] OUTDIR CELL [CELL ...]
#
# Defaults: -limits signoff/isotap.limits.toml, -netlists build/extracted, -verilog cells
# (relative to the repository). Writes OUTDIR/leakage.csv and OUTDIR/leakage-table.md; one
# ngspice run folder per cell and corner under OUTDIR/run/, runs one after another.
#
# Leakage power is -sum(V x I) over every voltage source: VDD, VSS, BIAS and each input's own
# driver (design review R4: gate tunnelling current leaves through the input driver). The
# inputs are the Verilog model's, in declaration order; every one of their 2^n states gets an
# operating point; outputs are left open. This deck is written here and nowhere else: the
# study is the independent run that the leakage agreement check holds the Liberty against.
# Any ngspice error, a missing file or a missing number stops the study with exit 1.

set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo char corners.tcl]

proc fail {msg} {
    puts stderr "study/leakage.tcl: $msg"
    exit 1
}

proc slurp {path what} {
    if {[catch {open $path r} f]} { fail "$what $path: can't read" }
    set text [read $f]
    close $f
    return $text
}

# The input pins of module CELL in a Verilog model, in declaration order. Plain scalar
# declarations only (input A; input A, B; or in an ANSI port list); a bus, an inout or
# a second module is an error, never guessed at.
proc verilog_inputs {path cell} {
    set text [slurp $path "Verilog"]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set mods [regexp -all -inline {\mmodule\s+([A-Za-z_][A-Za-z0-9_$]*)} $text]
    set names {}
    foreach {- m} $mods { lappend names $m }
    if {$names ne [list $cell]} { fail "$path: expected one module $cell, found [list $names]" }
    if {[regexp {\minout\M} $text]} { fail "$path: inout pin: not a leakage state input" }
    set inputs {}
    # everything from an input keyword up to the next ; or ) or direction keyword
    foreach {- decl} [regexp -all -inline {\minput\M([^;)]*)} $text] {
        regsub {\m(output|inout)\M.*$} $decl "" decl
        if {[string first {[} $decl] >= 0} { fail "$path: bus input ($decl): not supported" }
        regsub -all {\m(wire|reg|logic)\M} $decl " " decl
        foreach name [split $decl ,] {
            set name [string trim $name]
            if {$name eq ""} continue
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
                fail "$path: input \"$name\": can't read"
            }
            if {$name in $inputs} { fail "$path: input $name declared twice" }
            lappend inputs $name
        }
    }
    return $inputs
}

proc verilog_outputs {path} {
    set text [slurp $path "Verilog"]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set outs {}
    foreach {- decl} [regexp -all -inline {\moutput\M([^;)]*)} $text] {
        regsub {\m(input|inout)\M.*$} $decl "" decl
        regsub -all {\m(wire|reg|logic)\M} $decl " " decl
        foreach name [split $decl ,] {
            set name [string trim $name]
            if {$name ne ""} { lappend outs $name }
        }
    }
    return $outs
}

# The ports of .subckt CELL in an extracted netlist (+ continuation lines joined).
proc subckt_ports {path cell} {
    set text [slurp $path "netlist"]
    regsub -all {\n\+} $text " " text
    set found {}
    foreach line [split $text \n] {
        set tok [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $tok 0]] eq ".subckt"} {
            if {[lindex $tok 1] ne $cell} { fail "$path: subckt [lindex $tok 1], expected $cell" }
            if {$found ne {}} { fail "$path: more than one .subckt $cell" }
            set found [lrange $tok 2 end]
            if {$found eq {}} { fail "$path: .subckt $cell has no port" }
        }
    }
    if {$found eq {}} { fail "$path: no .subckt $cell" }
    return $found
}

# Liberty when form of state k over the inputs: the first input is the most significant bit.
proc state_name {inputs k} {
    set n [llength $inputs]
    set terms {}
    for {set i 0} {$i < $n} {incr i} {
        set bit [expr {($k >> ($n - 1 - $i)) & 1}]
        lappend terms [expr {$bit ? "" : "!"}][lindex $inputs $i]
    }
    return [join $terms &]
}

proc g6 {x} {
    if {$x == 0} { return 0 }
    return [format %.6g $x]
}

proc g4 {x} {
    if {$x == 0} { return 0 }
    return [format %.4g $x]
}

# One deck for one cell at one corner: every input state is its own operating point.
# Returns a list of {state power_pw i_vdd_pa i_vss_pa i_bias_pa i_inputs_pa}.
proc run_cell {cell corner netlist inputs ports rundir} {
    set vdd [corners::get $corner vdd]
    set bias [corners::bias_v $corner]
    set supply [dict create VDD $vdd VSS 0 BIAS $bias]

    file delete -force $rundir
    file mkdir $rundir
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} { fail "the kit's .spiceinit $spiceinit: can't read" }
    file copy $spiceinit [file join $rundir .spiceinit]
    file copy $netlist [file join $rundir $cell.spice]

    set d {}
    lappend d "* isotap leakage study: $cell at corner $corner (study/leakage.tcl)"
    lappend d ".lib cornerMOSlv.lib [corners::model_lib $corner]"
    lappend d ".include $cell.spice"
    # default gmin 1e-12 would add 1 pA per volt per junction element: far above a cell's leakage
    lappend d ".option gmin=1e-15"
    lappend d ".temp [corners::get $corner temp]"
    lappend d "xdut $ports $cell"
    # source names: vsup_<rail> for the rails, vin_<pin> for each input driver
    set sources {}
    foreach rail {VDD VSS BIAS} {
        lappend d "vsup_$rail $rail 0 dc [dict get $supply $rail]"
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
    set nstates [expr {1 << [llength $inputs]}]
    for {set k 0} {$k < $nstates} {incr k} {
        set n [llength $inputs]
        for {set i 0} {$i < $n} {incr i} {
            set bit [expr {($k >> ($n - 1 - $i)) & 1}]
            lappend d "alter vin_[lindex $inputs $i] dc=[expr {$bit ? $vdd : 0}]"
        }
        lappend d "echo @state $k"
        # no vector of an earlier state may stand in for a failed operating point
        lappend d "destroy all"
        lappend d "op"
        lappend d "echo @plot \$curplot"
        lappend d "print [join [lmap s $sources {set s "$s#branch"}] { }]"
    }
    lappend d "echo @done"
    lappend d ".endc"
    lappend d ".end"
    set deck [file join $rundir leakage.cir]
    set f [open $deck w]
    puts $f [join $d \n]
    close $f

    set log [file join $rundir ngspice.log]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $rundir
    set rc [catch {exec ngspice -b leakage.cir </dev/null >$log 2>@1} err]
    cd $here
    set text [slurp $log "ngspice log"]
    if {$rc} { fail "$cell $corner: ngspice failed ($err), see $log" }
    foreach line [split $text \n] {
        set bad {error|aborted|singular|no such vector|not found|can't|cannot|warning}
        if {[regexp -nocase $bad $line]} {
            fail "$cell $corner: ngspice: [string trim $line] (see $log)"
        }
    }

    # read back: after "@state k", one "name = value" line per source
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

    set rows {}
    for {set k 0} {$k < $nstates} {incr k} {
        if {![info exists val($k,plot)]} {
            fail "$cell $corner: state $k: no operating point, see $log"
        }
        foreach s $sources {
            if {![info exists val($k,$s)]} {
                fail "$cell $corner: no current of $s in state $k, see $log"
            }
        }
        set p 0.0
        set iin 0.0
        foreach rail {VDD VSS BIAS} {
            set p [expr {$p + [dict get $supply $rail] * $val($k,[string tolower vsup_$rail])}]
        }
        set n [llength $inputs]
        for {set i 0} {$i < $n} {incr i} {
            set pin [lindex $inputs $i]
            set bit [expr {($k >> ($n - 1 - $i)) & 1}]
            set v [expr {$bit ? $vdd : 0.0}]
            set ii $val($k,[string tolower vin_$pin])
            set p [expr {$p + $v * $ii}]
            set iin [expr {$iin + $ii}]
        }
        # a source delivering power carries negative current: -sum(V x I) is the power taken
        set p [expr {-$p * 1e12}]
        lappend rows [list [state_name $inputs $k] $p \
            [expr {$val($k,vsup_vdd) * 1e12}] [expr {$val($k,vsup_vss) * 1e12}] \
            [expr {$val($k,vsup_bias) * 1e12}] [expr {$iin * 1e12}]]
    }
    return $rows
}

# ---------------------------------------------------------------------------- command line
set limits [file join $repo signoff isotap.limits.toml]
set netdir [file join $repo build extracted]
set vdir [file join $repo cells]
set args $argv
while {[llength $args] && [string match -* [lindex $args 0]]} {
    set opt [lindex $args 0]
    if {[llength $args] < 2} { fail "option $opt needs a value" }
    set v [lindex $args 1]
    set args [lrange $args 2 end]
    switch -- $opt {
        -limits { set limits $v }
        -netlists { set netdir $v }
        -verilog { set vdir $v }
        default { fail "unknown option $opt" }
    }
}
if {[llength $args] < 2} {
    puts stderr "usage: tclsh study/leakage.tcl \[-limits FILE\] \[-netlists DIR\]\
        \[-verilog DIR\] OUTDIR CELL \[CELL ...\]"
    exit 1
}
set outdir [file normalize [lindex $args 0]]
set cells [lrange $args 1 end]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
if {[auto_execok ngspice] eq ""} { fail "ngspice: not on PATH" }
if {[catch {corners::read $limits} corner_names]} { fail $corner_names }

# every input is read before the first run: a missing file fails at once
array set cellinfo {}
foreach cell $cells {
    set v [file join $vdir $cell $cell.v]
    set net [file join $netdir $cell.spice]
    if {![file readable $v]} { fail "$cell: Verilog $v missing" }
    if {![file readable $net]} { fail "$cell: netlist $net missing" }
    set inputs [verilog_inputs $v $cell]
    set outputs [verilog_outputs $v]
    set ports [subckt_ports $net $cell]
    # ngspice node names are case-blind: A and a would be one node
    if {[llength [lsort -unique [string tolower $ports]]] != [llength $ports]} {
        fail "$net: ports $ports: two differ only in case"
    }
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
    set cellinfo($cell) [list $net $inputs $ports]
}

file mkdir $outdir
# a failed run leaves no result behind, not even an older one
file delete -force [file join $outdir leakage.csv] [file join $outdir leakage-table.md]
set csv {}
lappend csv "cell,corner,state,power_pw,i_vdd_pa,i_vss_pa,i_bias_pa,i_inputs_pa"
array set result {}
foreach cell $cells {
    lassign $cellinfo($cell) net inputs ports
    foreach corner $corner_names {
        set rows [run_cell $cell $corner $net $inputs $ports [file join $outdir run $cell-$corner]]
        set result($cell,$corner) $rows
        foreach r $rows {
            lassign $r state p ivdd ivss ibias iin
            lappend csv [join [list $cell $corner $state \
                [g6 $p] [g6 $ivdd] [g6 $ivss] [g6 $ibias] [g6 $iin]] ,]
        }
    }
}
set csvtext [join $csv \n]

# ---------------------------------------------------------------------------- table
set ver "ngspice"
catch {regexp {ngspice-[0-9.]+} [exec ngspice -v </dev/null] ver}
set t {}
lappend t "# Standby leakage of the row cells"
lappend t ""
lappend t "Generated by study/leakage.tcl ($ver, DC operating points of the netlists that signoff"
lappend t "extracts, gmin 1e-15). Power P = -sum(V x I) over every voltage source: VDD, VSS, BIAS"
lappend t "and each input's driver (design review R4); standby current I = P / VDD of the corner."
lappend t "Outputs open; a state is the Liberty \`when\` of the inputs; \"-\": no input."
lappend t ""
lappend t "Corners as the specification locks them; BIAS at half the supply, a bench parameter."
lappend t ""
lappend t "| corner | models | VDD (V) | T (C) | BIAS (V) |"
lappend t "|---|---|---|---|---|"
foreach corner $corner_names {
    lappend t "| $corner | [corners::model_lib $corner] | [corners::get $corner vdd] |\
        [corners::get $corner temp] | [corners::bias_v $corner] |"
}
lappend t ""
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
# both files appear together, and only complete
foreach {name text} [list leakage.csv $csvtext leakage-table.md [join $t \n]] {
    set f [open [file join $outdir $name.tmp] w]
    puts $f $text
    close $f
}
foreach name {leakage.csv leakage-table.md} {
    file rename -force [file join $outdir $name.tmp] [file join $outdir $name]
}
puts "study/leakage.tcl: [llength $cells] cells x [llength $corner_names] corners ->\
    [file join $outdir leakage.csv], [file join $outdir leakage-table.md]"
