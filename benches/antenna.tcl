# ==========================================================================
# antenna.tcl   Antenna cell reverse currents, both diodes
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# --- Arguments -------------------------------------------------------------
set usage "usage: tclsh benches/antenna.tcl CELL"
set help "$usage
Run by signoff as a command bench, once per corner, in \$SIGNOFF_DIR with \$SIGNOFF_HEADER
and \$SIGNOFF_NETLIST. CELL is an antenna cell with pin A. Prints \"name = number\" lines;
exit 1 with one line on any fault."
if {[lindex $argv 0] in {-help -h}} { puts $help; exit 0 }
if {[llength $argv] != 1} { fail $usage }
set cell [lindex $argv 0]

# --- Inputs ----------------------------------------------------------------
bench_inputs $cell

# Cell ports: A and the rails
if {[catch {netlist::subckt [netlist::lines $netlist] $cell $netlist} found]} {
    fail "$where: netlist: $found"
}
lassign $found ports body
foreach p {A VDD VSS BIAS} {
    if {$p ni $ports} { fail "$where: $cell has no $p port" }
}
foreach p $ports {
    if {$p ni {A VDD VSS BIAS}} { fail "$where: port $p of $cell is no rail and not A" }
}
# Diodes of each kind in the cell
set count(dantenna) 0
set count(dpantenna) 0
foreach line $body {
    set tok [regexp -all -inline {\S+} $line]
    foreach kind {dantenna dpantenna} {
        if {[string match -nocase x* [lindex $tok 0]] && [lsearch -exact $tok $kind] >= 0} {
            incr count($kind)
        }
    }
}
foreach kind {dantenna dpantenna} {
    if {$count($kind) == 0} { fail "$where: $cell has no $kind" }
}

# --- Deck ------------------------------------------------------------------
# One instance a state, each on its own sources: n holds A at the supply (dantenna
# reversed), p holds A at 0 (dpantenna reversed).
if {![file readable $spiceinit]} { fail "$where: the kit's .spiceinit $spiceinit: can't read" }
file copy -force $spiceinit [file join $rundir .spiceinit]
set d {}
lappend d "* antenna bench: $cell reverse currents"
lappend d ".include $header"
lappend d ".include $netlist"
lappend d ".option gmin=1e-15"
foreach state {n p} level [list "{vdd}" 0] {
    lappend d "vdd_$state  vdd_$state  0 dc {vdd}"
    lappend d "vss_$state  vss_$state  0 dc 0"
    lappend d "vbias_$state bias_$state 0 dc {vdd / 2}"
    lappend d "va_$state   a_$state    0 dc $level"
    lappend d "x$state [lmap p $ports {string tolower ${p}_$state}] $cell"
}
lappend d ".control"
lappend d "set num_threads=1"
lappend d "set numdgt=15"
lappend d "op"
# Each source and the node it drives
set nodes {vdd vdd vss vss vbias bias va a}
foreach state {n p} {
    foreach {src node} $nodes {
        lappend d "let r_v_${src}_$state = v(${node}_$state)"
        lappend d "let r_i_${src}_$state = i(${src}_$state)"
        lappend d "print r_v_${src}_$state" "print r_i_${src}_$state"
    }
}
spice::write_deck $rundir antenna.cir $d

# --- Run -------------------------------------------------------------------
set names {}
foreach state {n p} {
    foreach {src node} $nodes { lappend names v_${src}_$state i_${src}_$state }
}
set log [file join $rundir antenna.log]
if {[catch {spice::run $rundir antenna.cir antenna.log} text]} { fail "$where: $text" }
if {[catch {spice::values $text $names $log} values]} { fail "$where: $values" }
array set val $values

# --- Figures ---------------------------------------------------------------
# Standby power -sum(V x I) over every source of a state, pW
proc power {state} {
    global val nodes
    set p 0.0
    foreach {src node} $nodes {
        set p [expr {$p - $val(v_${src}_$state) * $val(i_${src}_$state)}]
    }
    return [expr {$p * 1e12}]
}
# Reverse currents through A's source, pA: out of it into the cell (n), into it (p)
set i_n [expr {-$val(i_va_n) * 1e12}]
set i_p [expr {$val(i_va_p) * 1e12}]
set out [list i_reverse_n_pa $i_n i_reverse_p_pa $i_p \
    i_n_per_device_pa [expr {$i_n / $count(dantenna)}] \
    i_p_per_device_pa [expr {$i_p / $count(dpantenna)}] \
    leak_a1_pw [power n] leak_a0_pw [power p] \
    dantenna_devices $count(dantenna) dpantenna_devices $count(dpantenna)]
foreach {name v} $out {
    puts [format "%-18s = %.6g" $name $v]
}
