# ==========================================================================
# char.tcl   Characterise one cell at one corner
# ==========================================================================
# Definitions
#   delay        50% in to 50% out
#   slew         20-80% of the swing; the input is a straight ramp whose 20-80% time is
#                the table's slew, as signoff's arcs check drives it
#   leakage      -sum(V x I) over every source (VDD, VSS, BIAS, each input driver), DC
#                operating point at gmin 1e-15
#   energy       from the supplies over the edge's window, less the leakage of the state
#                it ends in and, for a rising output, the load's C x V^2
#   capacitance  input charge over the swing, less the input's standing current

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char corners.tcl]
source [file join $root char cells.tcl]
source [file join $root char states.tcl]

proc fail {msg} {
    puts stderr "char: $msg"
    exit 1
}

# --- Cell and corner -------------------------------------------------------
# Arguments and kit
if {[llength $argv] != 3} { fail "usage: tclsh char/char.tcl CELL CORNER OUT.dat" }
lassign $argv cell corner out
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set: it names the folder that holds the ihp-sg13g2 kit"
}
set out [file normalize $out]
# Cell entry and corner
if {![info exists char_cell($cell)]} { fail "no cell $cell in char/cells.tcl" }
set info $char_cell($cell)
if {[catch {corners::read [file join $root signoff isotap.limits.toml]} err]} { fail $err }
if {[catch {corners::get $corner vdd} vdd]} { fail $vdd }
set temp [corners::get $corner temp]
set mlib [corners::model_lib $corner]
set dlib [corners::diode_lib $corner]
set vb   [corners::bias_v $corner]

# Ports of the extracted netlist
set netlist [file join $root build extracted $cell.spice]
if {![file readable $netlist]} { fail "$netlist missing: run make extract" }
set f [open $netlist]
set ntext [read $f]
close $f
if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $ntext -> ports]} { fail "$netlist: no .subckt $cell" }
set ports [string trim $ports]

# Cell pins against the ports
set inputs  [expr {[dict exists $info inputs] ? [dict get $info inputs] : {}}]
set outputs [expr {[dict exists $info outputs] ? [dict get $info outputs] : {}}]
set signals [concat $inputs [dict keys $outputs]]
foreach p $ports {
    if {$p ni {VDD VSS BIAS} && $p ni $signals} { fail "$cell: port $p of the netlist is not in char/cells.tcl" }
}
foreach p [concat {VDD VSS BIAS} $signals] {
    if {$p ni $ports} { fail "$cell: pin $p is not a port of $netlist" }
}

# Run folder, one a job
set rundir [file join $root build char run $corner $cell]
file delete -force $rundir
file mkdir $rundir
file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $rundir

# --- Decks -----------------------------------------------------------------
# Deck head, sources named v<PORT>
proc head {title} {
    global mlib dlib netlist temp vdd vb cell ports
    set d "* $title\n"
    append d ".lib cornerMOSlv.lib $mlib\n"
    append d ".lib cornerDIO.lib $dlib\n"
    append d ".include $netlist\n"
    append d ".option gmin=1e-15\n"
    append d ".temp $temp\n"
    append d "vVDD VDD 0 $vdd\nvVSS VSS 0 0\nvBIAS BIAS 0 $vb\n"
    append d "xdut $ports $cell\n"
    return $d
}

# One ngspice run
proc ngspice {name deck} {
    global rundir
    set f [open [file join $rundir $name.sp] w]
    puts -nonewline $f $deck
    close $f
    set rc [catch {exec env PDK=ihp-sg13g2 ngspice -b $name.sp >& $name.log} err]
    set f [open [file join $rundir $name.log]]
    set log [read $f]
    close $f
    # Report the log's own words before a bare non-zero exit: they say why.
    foreach pat {{[Ee]rror} {failed} {[Tt]imestep too small} {singular matrix}} {
        if {[regexp -line "^.*$pat.*\$" $log line]} {
            fail "$name: ngspice: [string trim $line] (see [file join $rundir $name.log])"
        }
    }
    if {$rc} { fail "$name: ngspice: $err (see [file join $rundir $name.log])" }
    return $log
}

cd $rundir

# --- Leakage ---------------------------------------------------------------
# One operating point a state
set sources {VDD VSS BIAS}
foreach p $inputs { lappend sources $p }
set deck [head "$cell leakage at $corner"]
foreach p $inputs { append deck "v$p $p 0 0\n" }
append deck ".control\nset num_threads=1\n"
set st [states::enumerate $inputs]
set i 0
foreach s $st {
    lassign $s when vals
    foreach {p b} $vals { append deck "alter v$p = [expr {$b ? $vdd : 0}]\n" }
    append deck "op\n"
    foreach src $sources {
        append deck "echo \"LEAK $i $src \$&v($src) \$&v$src#branch\"\n"
    }
    incr i
}
append deck ".endc\n.end\n"
set log [ngspice leakage $deck]
# Power of each state
set leak {}
set i 0
foreach s $st {
    set p 0.0
    foreach src $sources {
        if {![regexp -line "^LEAK $i $src (\\S+) (\\S+)\$" $log -> v cur] ||
            ![string is double -strict $v] || ![string is double -strict $cur]} {
            fail "leakage: no figure for state $i source $src"
        }
        set p [expr {$p - $v * $cur}]
    }
    # Power in pW
    lappend leak [lindex $s 0] [expr {$p * 1e12}]
    incr i
}
set result [dict create cell $cell corner $corner vdd $vdd temp $temp leakage $leak]

# --- Timing, energy and pin capacitance ------------------------------------
# Number in a deck
proc fmt {x} { return [format %.6g $x] }

# Cap the time step at a twentieth of the input ramp, 0.5 to 5 ps: the supply-current
# spike of a fast edge needs a fine step for the energy integral; slow edges go fast.
proc tmax {tr_ns} {
    set t [expr {$tr_ns * 1e-9 / 20}]
    return [expr {$t < 0.5e-12 ? 0.5e-12 : $t > 5e-12 ? 5e-12 : $t}]
}
# Size the settling window after each edge for the load at the slow corner; a run fails if
# the output is not within 1% of its rail at the window's end.
proc window {tr_ns load_pf} { return [expr {1.0e-9 + 3 * $tr_ns * 1e-9 + $load_pf * 80e-9}] }

if {[dict get $info kind] eq "logic"} {
    set slews [dict get $info slews]
    set loads [dict get $info loads]
    set arcs_out {}
    foreach arc [dict get $info arcs] {
        lassign $arc from to sense
        if {[catch {states::side $info $from $to} side]} { fail "$cell: $side" }
        set tab {}
        foreach key {d_ir s_ir d_if s_if e_ir e_if q_ir q_if} { dict set tab $key {} }
        # One deck a slew
        foreach slew $slews {
            set tr [expr {$slew / 0.6}]
            set deck [head "$cell $from->$to at $corner, slew $slew ns"]
            append deck "vin_$from $from 0 0\n"
            append deck [states::side_sources $side $vdd]
            append deck "cload $to 0 1f\n"
            append deck ".control\nset num_threads=1\n"
            # Loads unrolled in the deck
            set j 0
            foreach load $loads {
                # Input edges at t1, t2
                set t1 0.2e-9
                set th [window $tr $load]
                set t2 [expr {$t1 + $tr * 1e-9 + $th}]
                set t3 [expr {$t2 + $tr * 1e-9 + $th}]
                set pwl "0 0 [fmt $t1] 0 [fmt [expr {$t1 + $tr * 1e-9}]] $vdd [fmt $t2] $vdd\
                    [fmt [expr {$t2 + $tr * 1e-9}]] 0 [fmt [expr {2 * $t3}]] 0"
                append deck "alter @vin_$from\[pwl\] = \[ $pwl \]\n"
                append deck "alter cload = [fmt [expr {$load * 1e-12}]]\n"
                append deck "tran 1p [fmt $t3] 0 [fmt [tmax $tr]]\n"
                # Delay and slew measures
                set vh [fmt [expr {$vdd / 2}]]
                set v8 [fmt [expr {0.8 * $vdd}]]
                set v2 [fmt [expr {0.2 * $vdd}]]
                set oe_r [expr {$sense eq "negative_unate" ? "FALL" : "RISE"}]
                set oe_f [expr {$sense eq "negative_unate" ? "RISE" : "FALL"}]
                append deck "meas tran d_ir TRIG v($from) VAL=$vh RISE=1 TARG v($to) VAL=$vh $oe_r=1\n"
                append deck "meas tran d_if TRIG v($from) VAL=$vh FALL=1 TARG v($to) VAL=$vh $oe_f=1\n"
                foreach {name edge} [list s_ir $oe_r s_if $oe_f] {
                    if {$edge eq "RISE"} {
                        append deck "meas tran $name TRIG v($to) VAL=$v2 RISE=1 TARG v($to) VAL=$v8 RISE=1\n"
                    } else {
                        append deck "meas tran $name TRIG v($to) VAL=$v8 FALL=1 TARG v($to) VAL=$v2 FALL=1\n"
                    }
                }
                # Charge and end currents
                set ta [fmt $t1]
                set tb [fmt [expr {$t2 - 1e-12}]]
                set tc [fmt [expr {$t3 - 1e-12}]]
                foreach src {VDD BIAS} {
                    append deck "meas tran qr_$src INTEG i(v$src) FROM=$ta TO=$tb\n"
                    append deck "meas tran qf_$src INTEG i(v$src) FROM=[fmt $t2] TO=$tc\n"
                    append deck "meas tran ir_$src FIND i(v$src) AT=$tb\n"
                    append deck "meas tran if_$src FIND i(v$src) AT=$tc\n"
                }
                append deck "meas tran qr_in INTEG i(vin_$from) FROM=$ta TO=$tb\n"
                append deck "meas tran qf_in INTEG i(vin_$from) FROM=[fmt $t2] TO=$tc\n"
                append deck "meas tran ir_in FIND i(vin_$from) AT=$tb\n"
                append deck "meas tran if_in FIND i(vin_$from) AT=$tc\n"
                append deck "meas tran vr_out FIND v($to) AT=$tb\n"
                append deck "meas tran vf_out FIND v($to) AT=$tc\n"
                set names {d_ir d_if s_ir s_if qr_VDD qf_VDD ir_VDD if_VDD qr_BIAS qf_BIAS ir_BIAS if_BIAS qr_in qf_in ir_in if_in vr_out vf_out}
                append deck "echo \"T $j"
                foreach n $names { append deck " \$&$n" }
                append deck "\"\n"
                incr j
            }
            append deck ".endc\n.end\n"
            set tag [string map {. p} "${from}_${to}_$slew"]
            set log [ngspice $tag $deck]
            # Figures of each load
            set j 0
            foreach load $loads {
                if {![regexp -line "^T $j (.*)\$" $log -> vals] || [llength $vals] != 18} {
                    fail "$tag: no figures for load $load"
                }
                foreach v $vals {
                    if {![string is double -strict $v]} { fail "$tag: load $load: figure \"$v\"" }
                }
                lassign $vals d_ir d_if s_ir s_if qrd qfd ird ifd qrb qfb irb ifb qri qfi iri ifi vro vfo
                set th [window $tr $load]
                set w [expr {$tr * 1e-9 + $th - 1e-12}]
                # Output settled within 1%
                set want_r [expr {$sense eq "negative_unate" ? 0 : $vdd}]
                set want_f [expr {$sense eq "negative_unate" ? $vdd : 0}]
                if {abs($vro - $want_r) > 0.01 * $vdd || abs($vfo - $want_f) > 0.01 * $vdd} {
                    fail "$tag: load $load: output not settled by the window's end ($vro, $vfo)"
                }
                set cl [expr {$load * 1e-12}]
                # Energy from the supplies
                set er [expr {-($vdd * ($qrd - $ird * $w) + $vb * ($qrb - $irb * $w))}]
                set ef [expr {-($vdd * ($qfd - $ifd * $w) + $vb * ($qfb - $ifb * $w))}]
                if {$sense eq "negative_unate"} {
                    set ef [expr {$ef - $cl * $vdd * $vdd}]
                } else {
                    set er [expr {$er - $cl * $vdd * $vdd}]
                }
                # Input capacitance
                set cr [expr {-($qri - $iri * $w) / $vdd}]
                set cf [expr {($qfi - $ifi * $w) / $vdd}]
                # Units ns, pJ, pF
                dict lappend tab d_ir [expr {$d_ir * 1e9}]
                dict lappend tab d_if [expr {$d_if * 1e9}]
                dict lappend tab s_ir [expr {$s_ir * 1e9}]
                dict lappend tab s_if [expr {$s_if * 1e9}]
                dict lappend tab e_ir [expr {$er * 1e12}]
                dict lappend tab e_if [expr {$ef * 1e12}]
                dict lappend tab q_ir [expr {$cr * 1e12}]
                dict lappend tab q_if [expr {$cf * 1e12}]
                incr j
            }
        }
        lappend arcs_out [list $from $to $sense $tab]
    }
    dict set result arcs $arcs_out
    dict set result slews $slews
    dict set result loads $loads
}

# --- Antenna pin capacitance -----------------------------------------------
# Take the charge over the swing as the AC capacitance integrated over 0 to VDD, 13 bias
# points by trapezoids: a transient edge stalls ngspice in the kit's darea model, whose
# transit time, series resistance and breakdown tail drive the time step to femtoseconds.
if {[dict get $info kind] eq "antenna"} {
    set points 13
    set pins_out {}
    foreach pin $inputs {
        set deck [head "$cell $pin capacitance at $corner, AC over the swing"]
        foreach p $inputs {
            if {$p ne $pin} { append deck "v$p $p 0 0\n" }
        }
        append deck "vin_$pin $pin 0 dc 0 ac 1\n"
        append deck ".control\nset num_threads=1\n"
        append deck "let k = 0\nlet q = 0\nlet cprev = 0\n"
        append deck "while k < $points\n"
        append deck "  let v = $vdd * k / [expr {$points - 1}]\n"
        append deck "  alter vin_$pin dc = v\n"
        append deck "  ac lin 1 1e6 1e6\n"
        append deck "  let c = -imag(i(vin_$pin)) / (2 * 3.141592653589793 * 1e6)\n"
        append deck "  if k > 0\n    let q = q + (c + cprev) / 2 * $vdd / [expr {$points - 1}]\n  end\n"
        append deck "  let cprev = c\n  let k = k + 1\nend\n"
        append deck "echo \"C \$&q\"\n"
        append deck ".endc\n.end\n"
        set log [ngspice cap_$pin $deck]
        if {![regexp -line {^C (\S+)$} $log -> q] || ![string is double -strict $q] || !($q > 0)} {
            fail "cap_$pin: no charge over the swing"
        }
        # Quasi-static: one figure for both edges, in pF
        set c [expr {$q / $vdd * 1e12}]
        lappend pins_out $pin [list rise $c fall $c]
    }
    dict set result pins $pins_out
}

# --- Figures ---------------------------------------------------------------
set f [open $out.tmp w]
puts $f "# written by char/char.tcl: $cell at $corner"
puts $f $result
close $f
file rename -force $out.tmp $out
puts "char: $cell $corner done"
