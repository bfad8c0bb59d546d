# ==========================================================================
# decap.tcl   Decap capacitance and leakage against the kit's decap
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# --- Arguments -------------------------------------------------------------
set usage "usage: tclsh benches/decap.tcl CELL NODE KITCELL"
set help "$usage
Run by signoff as a command bench, once per corner, in \$SIGNOFF_DIR with \$SIGNOFF_HEADER
and \$SIGNOFF_NETLIST. CELL is the cell under test, NODE the rail whose capacitance to VSS
is measured (VDD or BIAS), KITCELL the kit's decap of sg13g2_stdcell re-simulated from the
kit's CDL in the same deck. Prints \"name = number\" lines; exit 1 with one line on any fault."
if {[lindex $argv 0] in {-help -h}} { puts $help; exit 0 }
if {[llength $argv] != 3} { fail $usage }
lassign $argv cell node kitcell
if {$node ni {VDD BIAS}} { fail "node $node: not VDD or BIAS" }

# Frequency of the AC run, Hz
set freq 1e6

# --- Inputs ----------------------------------------------------------------
bench_inputs $cell
set cdl [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]

# Lines of a netlist, ports and lines of one subcircuit
proc read_subckt {path name what} {
    if {[catch {netlist::subckt [netlist::lines $path] $name $path} found]} {
        fail "$::where: $what: $found"
    }
    return $found
}

# Cell under test: rails only
lassign [read_subckt $netlist $cell netlist] ports
foreach p $ports {
    if {$p ni {VDD VSS BIAS}} { fail "$where: port $p of $cell is no rail" }
}
foreach rail {VDD VSS BIAS} {
    if {$rail ni $ports} { fail "$where: $cell has no $rail port" }
}

# Kit decap: its M lines name the kit's subcircuit models, so make them X lines.
lassign [read_subckt $cdl $kitcell "kit CDL"] kitports kitbody
foreach p $kitports {
    if {$p ni {VDD VSS}} { fail "$where: port $p of the kit's $kitcell is no rail" }
}
set kitcells [netlist::m_to_x $kitbody]

# --- Deck ------------------------------------------------------------------
if {![file readable $spiceinit]} { fail "$where: the kit's .spiceinit $spiceinit: can't read" }
file copy -force $spiceinit [file join $rundir .spiceinit]
set f [open [file join $rundir kit_cells.spice] w]
puts $f [join $kitcells \n]
close $f

# AC drive: 1 V on the measured node of the cell, and on the kit decap's VDD
set ac_vdd  [expr {$node eq "VDD" ? 1 : 0}]
set ac_bias [expr {$node eq "BIAS" ? 1 : 0}]
set d {}
lappend d "* decap bench: $cell ($node) against the kit's $kitcell"
lappend d ".include $header"
lappend d ".include $netlist"
lappend d ".include kit_cells.spice"
lappend d ".option gmin=1e-15"
# Cell under test, BIAS at half the supply
lappend d "vdd_c  vdd_c  0 dc {vdd} ac $ac_vdd"
lappend d "vss_c  vss_c  0 dc 0"
lappend d "vbias_c bias_c 0 dc {vdd / 2} ac $ac_bias"
lappend d "xcell [lmap p $ports {string tolower ${p}_c}] $cell"
# Kit decap, its own sources
lappend d "vdd_k  vdd_k  0 dc {vdd} ac 1"
lappend d "vss_k  vss_k  0 dc 0"
lappend d "xkit [lmap p $kitports {string tolower ${p}_k}] $kitcell"
lappend d ".control"
lappend d "set num_threads=1"
lappend d "set numdgt=15"
lappend d "op"
foreach v {v(vdd_c) v(bias_c) i(vdd_c) i(vbias_c) v(vdd_k) i(vdd_k)} {
    set name [string map {( _ ) {}} $v]
    lappend d "let r_$name = $v" "print r_$name"
}
lappend d "ac lin 1 $freq $freq"
lappend d "let r_im_c = imag(i([dict get {VDD vdd_c BIAS vbias_c} $node]))"
lappend d "let r_im_k = imag(i(vdd_k))"
lappend d "print r_im_c" "print r_im_k"
spice::write_deck $rundir decap.cir $d

# --- Run -------------------------------------------------------------------
set names {v_vdd_c v_bias_c i_vdd_c i_vbias_c v_vdd_k i_vdd_k im_c im_k}
set log [file join $rundir decap.log]
if {[catch {spice::run $rundir decap.cir decap.log} text]} { fail "$where: $text" }
if {[catch {spice::values $text $names $log} values]} { fail "$where: $values" }
array set val $values

# --- Figures ---------------------------------------------------------------
# Power -sum(V x I) over every source, pW (VSS at 0 V adds none); C from the current into
# the node, fF
set pi [expr {acos(-1)}]
set p_c [expr {-($val(v_vdd_c) * $val(i_vdd_c) + $val(v_bias_c) * $val(i_vbias_c)) * 1e12}]
set p_k [expr {-$val(v_vdd_k) * $val(i_vdd_k) * 1e12}]
set c_c [expr {-$val(im_c) / (2 * $pi * $freq) * 1e15}]
set c_k [expr {-$val(im_k) / (2 * $pi * $freq) * 1e15}]
# Leakage current P / VDD, nA
set in_k [expr {$p_k / $val(v_vdd_k) / 1000}]
if {$in_k == 0} { fail "$where: the kit's $kitcell leaks 0: fF/nA undefined" }
if {$c_k == 0} { fail "$where: the kit's $kitcell has 0 fF: ratio undefined" }

set out {}
if {$node eq "VDD"} {
    set in_c [expr {$p_c / $val(v_vdd_c) / 1000}]
    if {$in_c == 0} { fail "$where: $cell leaks 0: fF/nA undefined" }
    lappend out c_ff $c_c leak_pw $p_c ff_per_na [expr {$c_c / $in_c}]
    lappend out kit_c_ff $c_k kit_leak_pw $p_k kit_ff_per_na [expr {$c_k / $in_k}]
    lappend out c_ratio [expr {$c_c / $c_k}] leak_ratio [expr {$p_c / $p_k}]
} else {
    # Current taken from BIAS, pA
    set ib [expr {-$val(i_vbias_c) * 1e12}]
    if {$ib == 0} { fail "$where: $cell takes 0 from BIAS: fF/nA undefined" }
    set fpn [expr {$c_c / ($ib / 1000)}]
    set fpn_k [expr {$c_k / $in_k}]
    lappend out c_ff $c_c i_bias_pa $ib ff_per_na $fpn
    lappend out kit_c_ff $c_k kit_leak_pw $p_k kit_ff_per_na $fpn_k
    lappend out ff_per_na_ratio [expr {$fpn / $fpn_k}]
}
foreach {name v} $out {
    puts [format "%-16s = %.6g" $name $v]
}
