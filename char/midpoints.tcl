#!/usr/bin/env tclsh
# Probe of the NLDM grid: are the Liberty's delay and slew tables dense enough that what
# OpenSTA reads BETWEEN grid points agrees with ngspice (the Liberty issue: within 5% or
# 2 ps, the tolerance signoff's arcs check holds at grid points)?
#
#   tclsh char/midpoints.tcl [-j N] [-lib DIR] OUTDIR
#
# -j: ngspice runs at once (default 4), each in its own folder build/midpoints/wK.
# -lib: folder of the Liberty files (default lib/, the committed ones), named as the locked
# specification names them. Writes OUTDIR/char-midpoints.md and OUTDIR/char-midpoints.csv.
#
# For every logic cell of char/cells.tcl at every corner, at each of the 6 x 6 midpoints of
# its 7 x 7 grid, and at tt also at the 49 grid points, the cell is simulated again from
# its own decks (not char.tcl's text; same netlist build/extracted/CELL.spice and the same
# definitions: delay 50%-50%, slew 20-80%, input a straight ramp whose 20-80% time is the
# slew, a capacitor as load) and held against bilinear interpolation of the Liberty table,
# linear in each index as OpenSTA reads it. The midpoint is the geometric mean of the two
# neighbouring indices: the grids are spaced geometrically (about 2.5x), so it is the
# middle of each step as the grid sees it; in a trial it also found larger errors than the
# arithmetic mean (inv_1 tt cell_rise: 5.9% against 5.7%).
#
# Exit 0: every point within the limit; 3: it ran, and some points miss (printed); 1: it
# could not run (usage, a missing or unreadable file, an ngspice error, a missing figure).
# Nothing is written unless every figure was read.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char corners.tcl]
source [file join $root char cells.tcl]

proc fail {msg} {
    puts stderr "midpoints: $msg"
    exit 1
}

# ---- arguments ----
set njobs 4
set libdir [file join $root lib]
set rest {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -j   { set njobs [lindex $argv [incr i]] }
        -lib { set libdir [file normalize [lindex $argv [incr i]]] }
        default {
            if {[string match -* $a]} { fail "unknown option $a" }
            lappend rest $a
        }
    }
}
if {[llength $rest] != 1 || ![string is integer -strict $njobs] || $njobs < 1} {
    fail "usage: tclsh char/midpoints.tcl \[-j N\] \[-lib DIR\] OUTDIR"
}
set outdir [file normalize [lindex $rest 0]]
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file readable $spiceinit]} { fail "the kit's .spiceinit not found: $spiceinit" }
if {[catch {exec ngspice -v} ver] && ![string match *ngspice* $ver]} { fail "ngspice: $ver" }
if {![regexp {ngspice-[0-9A-Za-z.+-]+} $ver ngver]} { fail "ngspice -v: can't read \"$ver\"" }

# ---- limit ----
# 5% or 2 ps, whichever is looser (signoff help models, check arcs)
set tol_pct 5.0
set tol_ps 2.0
proc allowed_ps {ref_ns} {
    global tol_pct tol_ps
    set p [expr {abs($ref_ns) * 1e3 * $tol_pct / 100.0}]
    return [expr {$p > $tol_ps ? $p : $tol_ps}]
}

# ---- a small Liberty reader ----
# Tokens, then statements: NAME : VALUE ; | NAME ( ARGS ) ; | NAME ( ARGS ) { ... }.
# Anything else, an unclosed group or a stray brace is an error, never skipped.
proc lib_tokens {text path} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set toks {}
    set n [string length $text]
    set at 0
    set re {\A\s*("(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|^*']+|[(){};:,])}
    while {$at < $n} {
        if {![regexp -start $at -indices $re $text all tok]} {
            if {[string trim [string range $text $at end]] eq ""} break
            fail "$path: can't read at \"[string range $text $at [expr {$at + 30}]]\""
        }
        lappend toks [string range $text {*}$tok]
        set at [expr {[lindex $all 1] + 1}]
    }
    return $toks
}

# Returns {statements next}; a statement is {attr NAME VALUE} or {group NAME ARGS BODY}.
proc lib_parse {toks i path {depth 0}} {
    set out {}
    set n [llength $toks]
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "\}"} {
            if {$depth == 0} { fail "$path: a \} closes no group" }
            return [list $out [expr {$i + 1}]]
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $t]} { fail "$path: statement starts with \"$t\"" }
        set nx [lindex $toks [expr {$i + 1}]]
        if {$nx eq ":"} {
            set j [expr {$i + 2}]
            set val {}
            while {$j < $n && [lindex $toks $j] ni {; \{ \}}} { lappend val [lindex $toks $j]; incr j }
            if {[lindex $toks $j] ne ";" || $val eq {}} { fail "$path: attribute $t: no value or no ;" }
            lappend out [list attr $t [join $val " "]]
            set i [expr {$j + 1}]
        } elseif {$nx eq "("} {
            set j [expr {$i + 2}]
            set args {}
            while {$j < $n && [lindex $toks $j] ne ")"} {
                set a [lindex $toks $j]
                if {$a in {( \{ \} ;}} { fail "$path: $t (...): \"$a\" in its arguments" }
                if {$a ne ","} { lappend args $a }
                incr j
            }
            if {$j >= $n} { fail "$path: $t (: no )" }
            set k [lindex $toks [expr {$j + 1}]]
            if {$k eq ";"} {
                lappend out [list attr $t $args]
                set i [expr {$j + 2}]
            } elseif {$k eq "\{"} {
                lassign [lib_parse $toks [expr {$j + 2}] $path [expr {$depth + 1}]] body i
                lappend out [list group $t $args $body]
            } else {
                fail "$path: $t (...) followed by \"$k\""
            }
        } else {
            fail "$path: $t followed by \"$nx\""
        }
    }
    if {$depth > 0} { fail "$path: end of file inside a group (a \} missing)" }
    return [list $out $i]
}

proc unquote {s} { return [string trim $s "\""] }

# The groups NAME (optionally with argument ARG) of a body
proc groups {body name {arg *}} {
    set out {}
    foreach s $body {
        if {[lindex $s 0] eq "group" && [lindex $s 1] eq $name &&
            [string match $arg [unquote [lindex $s 2 0]]]} { lappend out $s }
    }
    return $out
}
proc attr {body name path} {
    foreach s $body {
        if {[lindex $s 0] eq "attr" && [lindex $s 1] eq $name} { return [lindex $s 2] }
    }
    fail "$path: no $name"
}
proc numbers {s path what} {
    set out {}
    foreach x [split [unquote $s] ,] {
        set x [string trim $x]
        if {![string is double -strict $x]} { fail "$path: $what: \"$x\" is no number" }
        lappend out $x
    }
    return $out
}

# The four tables of arc FROM -> TO of CELL: dict TABLE {i1 i2 values(row by index_1)}
proc lib_tables {path cell from to sense} {
    if {[catch {open $path r} f]} { fail "Liberty $path: can't read" }
    set text [read $f]
    close $f
    lassign [lib_parse [lib_tokens $text $path] 0 $path] top
    set lib [groups $top library]
    if {[llength $lib] != 1} { fail "$path: [llength $lib] library groups" }
    set c [groups [lindex $lib 0 3] cell $cell]
    if {[llength $c] != 1} { fail "$path: [llength $c] cell ($cell) groups" }
    set p [groups [lindex $c 0 3] pin $to]
    if {[llength $p] != 1} { fail "$path: $cell: [llength $p] pin ($to) groups" }
    set arc {}
    foreach t [groups [lindex $p 0 3] timing] {
        if {[unquote [attr [lindex $t 3] related_pin $path]] eq $from} { lappend arc $t }
    }
    if {[llength $arc] != 1} { fail "$path: $cell/$to: [llength $arc] timing groups from $from" }
    set body [lindex $arc 0 3]
    set s [attr $body timing_sense $path]
    if {$s ne $sense} { fail "$path: $cell $from->$to is $s, char/cells.tcl says $sense" }
    set out {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        set g [groups $body $name]
        if {[llength $g] != 1} { fail "$path: $cell $from->$to: [llength $g] $name tables" }
        set tb [lindex $g 0 3]
        set i1 [numbers [lindex [attr $tb index_1 $path] 0] $path "$cell $name index_1"]
        set i2 [numbers [lindex [attr $tb index_2 $path] 0] $path "$cell $name index_2"]
        set rows [attr $tb values $path]
        if {[llength $rows] != [llength $i1]} { fail "$path: $cell $name: [llength $rows] rows" }
        set vals {}
        foreach r $rows {
            set v [numbers $r $path "$cell $name values"]
            if {[llength $v] != [llength $i2]} { fail "$path: $cell $name: a row of [llength $v]" }
            lappend vals $v
        }
        dict set out $name [list $i1 $i2 $vals]
    }
    return $out
}

# ---- bilinear interpolation, linear in each index as OpenSTA's table lookup ----
proc seg {xs x} {
    set n [llength $xs]
    for {set i 0} {$i < $n - 2} {incr i} {
        if {$x <= [lindex $xs [expr {$i + 1}]]} break
    }
    return $i
}
proc interp {tab x1 x2} {
    lassign $tab i1 i2 vals
    set i [seg $i1 $x1]
    set j [seg $i2 $x2]
    set a0 [lindex $i1 $i]; set a1 [lindex $i1 [expr {$i + 1}]]
    set b0 [lindex $i2 $j]; set b1 [lindex $i2 [expr {$j + 1}]]
    set u [expr {($x1 - $a0) / double($a1 - $a0)}]
    set v [expr {($x2 - $b0) / double($b1 - $b0)}]
    set v00 [lindex $vals $i $j]
    set v01 [lindex $vals $i [expr {$j + 1}]]
    set v10 [lindex $vals [expr {$i + 1}] $j]
    set v11 [lindex $vals [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01 + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}

proc fmt {x} { return [format %.6g $x] }
proc mids {xs} {
    set out {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        lappend out [fmt [expr {sqrt([lindex $xs $i] * [lindex $xs [expr {$i + 1}]])}]]
    }
    return $out
}

# ---- the decks ----
# One transient an input edge and load, each from the operating point of the state before
# the edge, so the output starts settled. The run ends K ns per pF after the ramp (checked:
# the output must end within 1% of its rail, so both slew crossings lie inside it). Runs
# of two edges with 40 ns/pF windows stopped with "timestep too small" where a breakpoint
# fell late in a long run; short single-edge runs ending on a whole picosecond seldom do,
# and one that does is run again (below).
# Time step: at most a 25th of the input ramp, 0.25 to 2 ps (finer than char.tcl's, so a
# grid point that differs points at its step).
set settle_ns_per_pf 20
proc tmax {tr_ns} {
    set t [expr {$tr_ns * 1e-9 / 25}]
    return [expr {$t < 0.25e-12 ? 0.25e-12 : $t > 2e-12 ? 2e-12 : $t}]
}

proc deck {cell corner from to sense slew loads {step_scale 1.0}} {
    global netlist_of settle_ns_per_pf
    set vdd [corners::get $corner vdd]
    set tr [expr {$slew / 0.6 * 1e-9}]
    set vh [fmt [expr {$vdd / 2}]]
    set v2 [fmt [expr {0.2 * $vdd}]]
    set v8 [fmt [expr {0.8 * $vdd}]]
    lassign $netlist_of($cell) path ports
    set d "* midpoints probe: $cell $from->$to at $corner, input slew $slew ns (20-80%)\n"
    append d ".lib cornerMOSlv.lib [corners::model_lib $corner]\n"
    append d ".include $path\n"
    append d ".option gmin=1e-15\n"
    append d ".temp [corners::get $corner temp]\n"
    append d "vVDD VDD 0 $vdd\nvVSS VSS 0 0\nvBIAS BIAS 0 [corners::bias_v $corner]\n"
    foreach p $ports {
        if {$p ni [list VDD VSS BIAS $from $to]} { fail "$cell: port $p has no source in this probe" }
    }
    append d "xdut $ports $cell\n"
    # no DC value: the operating point takes the ramp's value at time 0
    append d "vdrv $from 0 pwl(0 0 1e-9 0)\n"
    append d "cload $to 0 1f\n"
    append d ".control\nset num_threads=1\n"
    set fl {}
    foreach l $loads { lappend fl [fmt [expr {$l * 1e-12}]] }
    set t1 0.2e-9
    set t1e [fmt [expr {$t1 + $tr}]]
    append d "foreach cl $fl\n"
    append d "  let tstop = ceil(([fmt [expr {$t1 + $tr + 1e-9}]] + \$cl * [expr {$settle_ns_per_pf * 1e3}]) * 1e12) * 1e-12\n"
    append d "  let tend = tstop - 1e-12\n"
    append d "  alter cload = \$cl\n"
    foreach {ie v0 v1} [list RISE 0 $vdd FALL $vdd 0] {
        # the output's edge: the input's when positive unate, the other when negative
        set oe [expr {($ie eq "RISE") == ($sense eq "positive_unate") ? "RISE" : "FALL"}]
        set tag [expr {$oe eq "RISE" ? "R" : "F"}]
        append d "  alter @vdrv\[pwl\] = \[ 0 $v0 [fmt $t1] $v0 $t1e $v1 \]\n"
        append d "  tran 1p \$&tstop 0 [fmt [expr {$step_scale * [tmax [expr {$tr * 1e9}]]}]]\n"
        append d "  meas tran dly TRIG v($from) VAL=$vh $ie=1 TARG v($to) VAL=$vh $oe=1\n"
        if {$oe eq "RISE"} {
            append d "  meas tran slw TRIG v($to) VAL=$v2 RISE=1 TARG v($to) VAL=$v8 RISE=1\n"
        } else {
            append d "  meas tran slw TRIG v($to) VAL=$v8 FALL=1 TARG v($to) VAL=$v2 FALL=1\n"
        }
        append d "  meas tran vend FIND v($to) AT=\$&tend\n"
        append d "  echo \"$tag \$cl \$&dly \$&slw \$&vend\"\n"
        append d "  destroy\n"
    }
    append d "end\n.endc\n.end\n"
    return $d
}

# ---- the jobs ----
if {[catch {corners::read [file join $root signoff isotap.limits.toml]} corner_names]} { fail $corner_names }
set logic {}
foreach cell $char_cells {
    if {[dict get $char_cell($cell) kind] eq "logic"} { lappend logic $cell }
}
if {$logic eq {}} { fail "char/cells.tcl has no logic cell" }
set grid_corner tt
if {$grid_corner ni $corner_names} { fail "no corner $grid_corner in the limits file" }

foreach cell $logic {
    set path [file join $root build extracted $cell.spice]
    if {[catch {open $path r} f]} { fail "$path: can't read (run make extract)" }
    set t [read $f]
    close $f
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $t -> ports]} { fail "$path: no .subckt $cell" }
    set netlist_of($cell) [list $path [string trim $ports]]
}

# tables: (cell,corner) -> dict of the four tables; the Liberty's grid must be cells.tcl's
foreach corner $corner_names {
    set lib [file join $libdir [file tail [lindex [corners::get $corner lib] 0]]]
    foreach cell $logic {
        set info $char_cell($cell)
        foreach arc [dict get $info arcs] {
            lassign $arc from to sense
            set tabs [lib_tables $lib $cell $from $to $sense]
            dict for {name tab} $tabs {
                lassign $tab i1 i2
                foreach {got want what} [list $i1 [dict get $info slews] index_1 $i2 [dict get $info loads] index_2] {
                    if {[llength $got] != [llength $want]} { fail "$lib: $cell $name $what is not char/cells.tcl's grid" }
                    foreach g $got w $want {
                        if {abs($g - $w) > 1e-9 * abs($w)} { fail "$lib: $cell $name $what is not char/cells.tcl's grid (stale?)" }
                    }
                }
            }
            set tables($cell,$corner,$from,$to) $tabs
            set libfile($corner) $lib
        }
    }
}

# One deck a cell, corner, arc, set and slew, all its loads in a .control loop
set jobs {}
foreach corner $corner_names {
    foreach cell $logic {
        set info $char_cell($cell)
        foreach arc [dict get $info arcs] {
            lassign $arc from to sense
            set sets [list mid [mids [dict get $info slews]] [mids [dict get $info loads]]]
            if {$corner eq $grid_corner} {
                lappend sets grid [dict get $info slews] [dict get $info loads]
            }
            foreach {set slews loads} $sets {
                foreach slew $slews {
                    set name [string map {. p} "${corner}_${cell}_${from}_${to}_${set}_$slew"]
                    lappend jobs [list $name $cell $corner $from $to $sense $set $slew $loads 0]
                }
            }
        }
    }
}

# ---- run: a pool of njobs ngspice processes, one folder per worker ----
set rundir [file join $root build midpoints]
file delete -force $rundir
for {set k 0} {$k < $njobs} {incr k} {
    file mkdir [file join $rundir w$k]
    file copy $spiceinit [file join $rundir w$k]
}
file delete -force [file join $outdir char-midpoints.md] [file join $outdir char-midpoints.csv]

# A run that stops with "timestep too small" is run again with a 10% smaller time step, at
# most twice: ngspice-45 sometimes fails its very last step before a breakpoint or the end
# (the figures before it are whole), and which run does so changes with the step.
set max_tries 3
set retried {}
proc on_read {ch k job} {
    global buf logtext running queue max_tries retried
    append buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} err]
    set name [lindex $job 0]
    set try [lindex $job 9]
    set file [expr {$try ? "${name}_try[expr {$try + 1}]" : $name}]
    set f [open [file join $::rundir w$k $file.log] w]
    puts -nonewline $f $buf($ch)
    close $f
    dict unset running $k
    if {[regexp -line {^.*[Tt]imestep too small.*$} $buf($ch) line] && $try + 1 < $max_tries} {
        lappend queue [lreplace $job 9 9 [expr {$try + 1}]]
        lappend retried "$file: [string trim $line]"
    } else {
        set logtext($name) $buf($ch)
        if {$rc} { set logtext($name,rc) $err }
        set ::worker_of($name) [file join w$k $file.log]
    }
    unset buf($ch)
    set ::tick $k
}

proc start {k job} {
    global buf running rundir
    set name [lindex $job 0]
    set try [lindex $job 9]
    if {$try} { append name _try[expr {$try + 1}] }
    set dir [file join $rundir w$k]
    set f [open [file join $dir $name.sp] w]
    puts -nonewline $f [deck {*}[lrange $job 1 5] [lindex $job 7] [lindex $job 8] [expr {1.0 - 0.1 * $try}]]
    close $f
    set here [pwd]
    cd $dir
    set ch [open "|env PDK=ihp-sg13g2 ngspice -b $name.sp </dev/null 2>@1" r]
    cd $here
    fconfigure $ch -blocking 0
    set buf($ch) ""
    fileevent $ch readable [list on_read $ch $k $job]
    dict set running $k $name
}

set t0 [clock milliseconds]
set running {}
set queue $jobs
while {[llength $queue] > 0 || [dict size $running] > 0} {
    for {set k 0} {$k < $njobs && [llength $queue] > 0} {incr k} {
        if {![dict exists $running $k]} {
            start $k [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
    }
    vwait ::tick
}
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]

# ---- read every figure; any error or missing figure stops here ----
set rows {}
set failed 0
foreach job $jobs {
    lassign $job name cell corner from to sense set slew loads
    if {![info exists logtext($name)]} { puts stderr "midpoints: $name: no log"; incr failed; continue }
    set log $logtext($name)
    set where [file join build midpoints $worker_of($name)]
    if {[info exists logtext($name,rc)]} {
        puts stderr "midpoints: $name: ngspice exited with an error (see $where)"
        incr failed
        continue
    }
    set bad 0
    foreach pat {{[Ee]rror} {failed} {[Tt]imestep too small} {singular matrix}} {
        if {[regexp -line "^.*$pat.*\$" $log line]} {
            puts stderr "midpoints: $name: ngspice: [string trim $line] (see $where)"
            set bad 1
            break
        }
    }
    if {$bad} { incr failed; continue }
    set vdd [corners::get $corner vdd]
    set tabs $tables($cell,$corner,$from,$to)
    foreach load $loads {
        set cl [fmt [expr {$load * 1e-12}]]
        set got {}
        foreach tag {R F} {
            set hits [regexp -all -inline -line "^$tag [string map {. \\. + \\+} $cl] (.*)\$" $log]
            set vals [lindex $hits 1]
            if {[llength $hits] != 2 || [llength $vals] != 3} {
                puts stderr "midpoints: $name: load $load pF, output [expr {$tag eq "R" ? "rise" : "fall"}]: figures \"$vals\""
                break
            }
            set ok 1
            foreach v $vals {
                if {![string is double -strict $v]} { set ok 0 }
            }
            if {!$ok} { puts stderr "midpoints: $name: load $load pF: figures \"$vals\""; break }
            # the output must end within 1% of its rail: both slew crossings were inside the run
            set rail [expr {$tag eq "R" ? $vdd : 0}]
            if {abs([lindex $vals 2] - $rail) > 0.01 * $vdd} {
                puts stderr "midpoints: $name: load $load pF: output ends at [lindex $vals 2] V, not settled"
                break
            }
            lappend got {*}[lrange $vals 0 1]
        }
        if {[llength $got] != 4} { incr failed; continue }
        lassign $got d_or s_or d_of s_of
        foreach {table sim} [list cell_rise $d_or cell_fall $d_of rise_transition $s_or fall_transition $s_of] {
            if {$sim <= 0} { puts stderr "midpoints: $name: load $load: $table $sim"; incr failed; continue }
            set sim_ns [expr {$sim * 1e9}]
            set lib_ns [interp [dict get $tabs $table] $slew $load]
            set err_ps [expr {($lib_ns - $sim_ns) * 1e3}]
            set err_pct [expr {100.0 * ($lib_ns - $sim_ns) / $sim_ns}]
            set lim [allowed_ps $sim_ns]
            lappend rows [list $set $cell $corner "$from->$to" $table $slew $load $lib_ns $sim_ns $err_ps $err_pct $lim [expr {abs($err_ps) <= $lim}]]
        }
    }
}
if {$failed} { fail "$failed run(s) or figure(s) failed: nothing written" }
set want 0
foreach job $jobs { incr want [expr {4 * [llength [lindex $job 8]]}] }
if {[llength $rows] != $want} { fail "[llength $rows] figures, $want expected" }

# ---- report ----
file mkdir $outdir
set f [open [file join $outdir char-midpoints.csv] w]
puts $f "set,cell,corner,arc,table,slew_ns,load_pf,liberty_ns,ngspice_ns,error_ps,error_pct,allowed_ps,pass"
foreach r $rows {
    lassign $r set cell corner arc table slew load lib sim eps epct lim ok
    puts $f [join [list $set $cell $corner $arc $table $slew $load [fmt $lib] [fmt $sim] \
        [format %.3f $eps] [format %.3f $epct] [format %.3f $lim] [expr {$ok ? "yes" : "no"}]] ,]
}
close $f

set letters {a b c d e f g h i j k l m n o p q r s t u v w x y z}
set md "# NLDM tables between grid points\n\n"
# the command as run from the repository, OUTDIR relative to it where it lies inside
set cmd "tclsh char/midpoints.tcl"
if {$njobs != 4} { append cmd " -j $njobs" }
if {$libdir ne [file join $root lib]} { append cmd " -lib [file tail $libdir]" }
if {[string first $root/ $outdir] == 0} {
    append cmd " [string range $outdir [string length $root/] end]"
} else {
    append cmd " OUTDIR"
}
set csv [expr {[string match "* OUTDIR" $cmd] ? "OUTDIR" : [lindex $cmd end]}]/char-midpoints.csv
append md "Generated by `$cmd`, run from the repository;\n"
append md "the same run wrote every point to $csv.\n"
set nruns [expr {[llength $jobs] + [llength $retried]}]
append md "$ngver; [llength $jobs] decks, [llength $rows] figures; $nruns ngspice runs ($njobs at once,\n"
append md "[llength $retried] run again after \"timestep too small\"); wall time [format %.0f $wall] s.\n"
append md "Exit status 0: every point within the limit; 3: some points miss (listed below).\n\n"
append md "Each figure is a second simulation of the extracted netlist, held against what bilinear\n"
append md "interpolation of the Liberty table gives at the same point (OpenSTA reads the tables\n"
append md "linearly in each index). Error = Liberty - ngspice; % of the ngspice figure.\n\n"
append md "## Parameters\n\n| parameter | value | source |\n|---|---|---|\n"
foreach corner $corner_names {
    append md "| corner $corner | [corners::model_lib $corner], [corners::get $corner vdd] V, [corners::get $corner temp] C,\
        BIAS [corners::bias_v $corner] V; [file tail $libfile($corner)] | specification (limits file) |\n"
}
foreach cell $logic {
    set info $char_cell($cell)
    append md "| $cell grid | slews [join [dict get $info slews] {, }] ns; loads [join [dict get $info loads] {, }] pF | char/cells.tcl |\n"
    append md "| $cell midpoints | slews [join [mids [dict get $info slews]] {, }] ns; loads [join [mids [dict get $info loads]] {, }] pF | geometric mean of neighbours |\n"
}
append md "| delay, slew | 50% in to 50% out; 20-80% of the output swing | char/char.tcl |\n"
append md "| input | straight ramp, 0-100% in slew / 0.6 | char/char.tcl |\n"
append md "| time step | at most ramp / 25, 0.25 to 2 ps (a rerun: 10% less a try, $max_tries tries) | this probe |\n"
append md "| runs | one transient an input edge and load, from the operating point before it; ends $settle_ns_per_pf ns/pF after the ramp, output within 1% of its rail | this probe |\n"
append md "| limit | within $tol_pct% or $tol_ps ps of ngspice, whichever is looser | signoff help models, check arcs; between points: the Liberty issue |\n\n"

proc worst {rs} {
    # worst by % and worst by ps, each with where
    set wp {}; set wa {}
    foreach r $rs {
        lassign $r set cell corner arc table slew load lib sim eps epct
        if {$wp eq {} || abs($epct) > abs([lindex $wp 10])} { set wp $r }
        if {$wa eq {} || abs($eps) > abs([lindex $wa 9])} { set wa $r }
    }
    return [list $wp $wa]
}
proc at {r} { return "[lindex $r 5], [lindex $r 6]" }

append md "## Results\n\n"
append md "Worst %, worst ps: the largest error of each kind, where it lies and the other figure\n"
append md "there; of limit: the largest error as a share of what the limit allows at its point.\n\n"
append md "| row | points | cell | corner | table | worst % | at (slew ns, load pF) | ps there | worst ps | at (slew ns, load pF) | % there | of limit | misses |\n"
append md "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
set misses {}
set ri 0
foreach {set label} {mid "midpoints (6 x 6)" grid "grid points (7 x 7)"} {
    foreach corner $corner_names {
        foreach cell $logic {
            foreach table {cell_rise cell_fall rise_transition fall_transition} {
                set rs {}
                foreach r $rows {
                    if {[lindex $r 0] eq $set && [lindex $r 1] eq $cell && [lindex $r 2] eq $corner && [lindex $r 4] eq $table} {
                        lappend rs $r
                    }
                }
                if {$rs eq {}} continue
                lassign [worst $rs] wp wa
                set n 0
                set share 0.0
                foreach r $rs {
                    if {![lindex $r 12]} { incr n; lappend misses $r }
                    set q [expr {abs([lindex $r 9]) / [lindex $r 11]}]
                    if {$q > $share} { set share $q }
                }
                set row "[expr {$set eq "mid" ? "M" : "G"}][lindex $letters [expr {$ri % 26}]]"
                if {$ri >= 26} { append row [expr {$ri / 26}] }
                incr ri
                append md "| $row | $label | $cell | $corner | $table | [format %+.2f [lindex $wp 10]] | [at $wp] | [format %+.2f [lindex $wp 9]] |\
                    [format %+.2f [lindex $wa 9]] | [at $wa] | [format %+.2f [lindex $wa 10]] | [format %.2f $share] | $n of [llength $rs] |\n"
            }
        }
    }
    set ri 0
}
append md "\n## Misses\n\n"
if {$misses eq {}} {
    append md "None: every point is within the limit.\n"
} else {
    append md "| points | cell | corner | table | slew (ns) | load (pF) | Liberty (ns) | ngspice (ns) | error (ps) | error % | allowed (ps) |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $misses {
        lassign $r set cell corner arc table slew load lib sim eps epct lim
        append md "| $set | $cell | $corner | $table | $slew | $load | [fmt $lib] | [fmt $sim] | [format %+.2f $eps] | [format %+.2f $epct] | [format %.2f $lim] |\n"
    }
}
set f [open [file join $outdir char-midpoints.md] w]
puts -nonewline $f $md
close $f

foreach r $retried { puts "midpoints: run again: $r" }
puts "midpoints: [llength $jobs] decks, $nruns ngspice runs, [llength $rows] figures, wall time [format %.0f $wall] s"
puts "midpoints: report [file join $outdir char-midpoints.md]"
if {$misses ne {}} {
    foreach r $misses {
        lassign $r set cell corner arc table slew load lib sim eps epct lim
        puts "MISS $set $cell $corner $table slew $slew ns load $load pF: Liberty [fmt $lib] ns, ngspice [fmt $sim] ns,\
            [format %+.2f $eps] ps ([format %+.2f $epct]%), allowed [format %.2f $lim] ps"
    }
    puts "midpoints: [llength $misses] point(s) outside $tol_pct% or $tol_ps ps"
    exit 3
}
puts "midpoints: every point within $tol_pct% or $tol_ps ps"
exit 0
