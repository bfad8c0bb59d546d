# ==========================================================================
# midpoints.tcl   Liberty delay and slew between grid points
# ==========================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char corners.tcl]
source [file join $root char cells.tcl]
source [file join $root char states.tcl]
source [file join $root char libread.tcl]

proc fail {msg} {
    puts stderr "midpoints: $msg"
    exit 1
}

# --- Arguments -------------------------------------------------------------
set usage "usage: tclsh char/midpoints.tcl \[-j N\] \[-lib DIR\] OUTDIR"
set help "$usage
Hold each logic cell's Liberty delay and slew between grid points (at tt also at them)
against ngspice; write OUTDIR/char-midpoints.md and .csv.
  -j N      ngspice runs at once (default 4), one folder build/midpoints/wK each
  -lib DIR  Liberty files, named as the specification names them (default lib/)
Exit 0: every point within the limit; 3: some miss; 1: could not run, nothing written."
# Options and OUTDIR
set njobs 4
set libdir [file join $root lib]
set rest {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -help - -h { puts $help; exit 0 }
        -j         { set njobs [lindex $argv [incr i]] }
        -lib       { set libdir [file normalize [lindex $argv [incr i]]] }
        default {
            if {[string match -* $a]} { fail "unknown option $a; $usage" }
            lappend rest $a
        }
    }
}
if {[llength $rest] != 1 || ![string is integer -strict $njobs] || $njobs < 1} { fail $usage }
set outdir [file normalize [lindex $rest 0]]

# --- Tools -----------------------------------------------------------------
# Kit and ngspice version
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file readable $spiceinit]} { fail "the kit's .spiceinit not found: $spiceinit" }
if {[catch {exec ngspice -v} ver] && ![string match *ngspice* $ver]} { fail "ngspice: $ver" }
if {![regexp {ngspice-[0-9A-Za-z.+-]+} $ver ngver]} { fail "ngspice -v: can't read \"$ver\"" }

# --- Limit -----------------------------------------------------------------
# Tolerance, `signoff help models`
set tol_pct 5.0   ;# % of ngspice, or
set tol_ps  2.0   ;# ps, whichever is looser

# --- Liberty tables --------------------------------------------------------
# Four tables of one arc
proc lib_tables {path cell from to sense slews loads} {
    if {[catch {
        set top [libread::read $path]
        # The arc's timing group
        set body [libread::one [libread::one $top library * $path] cell $cell $path]
        set arc [lmap a [libread::arcs $body $path $cell] {
            if {[lrange $a 0 1] ne [list $from $to]} continue
            set a
        }]
        if {[llength $arc] != 1} { error "$path: $cell/$to: [llength $arc] timing groups from $from" }
        lassign [lindex $arc 0] - - s body
        if {$s ne $sense} { error "$path: $cell $from->$to is $s, char/cells.tcl says $sense" }
        set out {}
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            set tab [libread::table $body $name $path $cell "$path: $cell $from->$to"]
            lassign $tab i1 i2
            # Indices as char/cells.tcl's grid
            foreach {got want what} [list $i1 $slews index_1 $i2 $loads index_2] {
                if {[llength $got] != [llength $want]} {
                    error "$path: $cell $name $what is not char/cells.tcl's grid"
                }
                foreach g $got w $want {
                    if {abs($g - $w) > 1e-9 * abs($w)} {
                        error "$path: $cell $name $what is not char/cells.tcl's grid (stale?)"
                    }
                }
            }
            dict set out $name $tab
        }
    } err]} {
        fail $err
    }
    return $out
}

# Six significant digits
proc fmt {x} { return [format %.6g $x] }

# Geometric midpoints of neighbours
proc mids {xs} {
    set out {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] { lappend out [fmt [expr {sqrt($a * $b)}]] }
    return $out
}

# --- Decks -----------------------------------------------------------------
# Write the probe's own decks, not char/char.tcl's text, on the same netlist and
# definitions. Start each transient from the operating point of the state before its edge,
# so the output starts settled. Keep the runs short and single-edge, one an input edge and
# load: long two-edge runs stopped with "timestep too small" where a breakpoint fell late
# in the run.

# End each run settle_ns_per_pf after the ramp; the output must end within 1% of its rail,
# so both slew crossings lie inside the run. Allow 40 ns/pF: nor2_1's rise through two
# PMOS in series at ss_hot ended 3 to 6% short of VDD at 20 ns/pF with 0.09 and 0.2 pF.
set settle_ns_per_pf 40
# Cap the time step at a 25th of the input ramp, 0.25 to 2 ps: finer than char/char.tcl's,
# so a grid point that differs points at its step.
proc tmax {tr_ns} {
    set t [expr {$tr_ns * 1e-9 / 25}]
    return [expr {$t < 0.25e-12 ? 0.25e-12 : $t > 2e-12 ? 2e-12 : $t}]
}

# One job's deck
proc deck {cell corner from to sense slew loads {step_scale 1.0}} {
    global netlist_of settle_ns_per_pf char_cell
    # Ramp and thresholds
    set vdd [corners::get $corner vdd]
    set tr [expr {$slew / 0.6 * 1e-9}]
    set vh [fmt [expr {$vdd / 2}]]
    set v2 [fmt [expr {0.2 * $vdd}]]
    set v8 [fmt [expr {0.8 * $vdd}]]
    lassign $netlist_of($cell) path ports
    if {[catch {states::side $char_cell($cell) $from $to} side]} { fail "$cell: $side" }
    # Head and sources
    set d "* midpoints probe: $cell $from->$to at $corner, input slew $slew ns (20-80%)\n"
    append d ".lib cornerMOSlv.lib [corners::model_lib $corner]\n"
    append d ".include $path\n"
    append d ".option gmin=1e-15\n"
    append d ".temp [corners::get $corner temp]\n"
    append d "vVDD VDD 0 $vdd\nvVSS VSS 0 0\nvBIAS BIAS 0 [corners::bias_v $corner]\n"
    foreach p $ports {
        if {$p ni [list VDD VSS BIAS $from $to {*}[dict keys $side]]} { fail "$cell: port $p has no source in this probe" }
    }
    append d "xdut $ports $cell\n"
    append d [states::side_sources $side $vdd]
    # Give vdrv no DC value: the operating point takes the ramp's value at time 0.
    append d "vdrv $from 0 pwl(0 0 1e-9 0)\n"
    append d "cload $to 0 1f\n"
    append d ".control\nset num_threads=1\n"
    # Loads in a .control loop
    set fl [lmap l $loads {fmt [expr {$l * 1e-12}]}]
    set t1 0.2e-9
    append d "foreach cl $fl\n"
    # End on a whole picosecond: such runs seldom fail their last step.
    append d "  let tstop = ceil(([fmt [expr {$t1 + $tr + 1e-9}]] + \$cl * [expr {$settle_ns_per_pf * 1e3}]) * 1e12) * 1e-12\n"
    append d "  let tend = tstop - 1e-12\n"
    append d "  alter cload = \$cl\n"
    foreach {ie v0 v1} [list RISE 0 $vdd FALL $vdd 0] {
        # Output edge by sense
        set oe [expr {($ie eq "RISE") == ($sense eq "positive_unate") ? "RISE" : "FALL"}]
        set tag [expr {$oe eq "RISE" ? "R" : "F"}]
        append d "  alter @vdrv\[pwl\] = \[ 0 $v0 [fmt $t1] $v0 [fmt [expr {$t1 + $tr}]] $v1 \]\n"
        append d "  tran 1p \$&tstop 0 [fmt [expr {$step_scale * [tmax [expr {$tr * 1e9}]]}]]\n"
        # Delay, slew, end value
        append d "  meas tran dly TRIG v($from) VAL=$vh $ie=1 TARG v($to) VAL=$vh $oe=1\n"
        lassign [expr {$oe eq "RISE" ? [list $v2 $v8] : [list $v8 $v2]}] va vb
        append d "  meas tran slw TRIG v($to) VAL=$va $oe=1 TARG v($to) VAL=$vb $oe=1\n"
        append d "  meas tran vend FIND v($to) AT=\$&tend\n"
        append d "  echo \"$tag \$cl \$&dly \$&slw \$&vend\"\n"
        append d "  destroy\n"
    }
    append d "end\n.endc\n.end\n"
    return $d
}

# --- Cells and netlists ----------------------------------------------------
# Corners and logic cells
if {[catch {corners::read [file join $root signoff isotap.limits.toml]} corner_names]} { fail $corner_names }
set logic [lmap cell $char_cells {if {[dict get $char_cell($cell) kind] ne "logic"} continue; set cell}]
if {$logic eq {}} { fail "char/cells.tcl has no logic cell" }
set grid_corner tt
if {$grid_corner ni $corner_names} { fail "no corner $grid_corner in the limits file" }

# Ports of each netlist
foreach cell $logic {
    set path [file join $root build extracted $cell.spice]
    if {[catch {open $path r} f]} { fail "$path: can't read (run make extract)" }
    set t [read $f]
    close $f
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $t -> ports]} { fail "$path: no .subckt $cell" }
    set netlist_of($cell) [list $path [string trim $ports]]
}

# --- Tables and jobs -------------------------------------------------------
set jobs {}
foreach corner $corner_names {
    # Liberty file of the corner
    set lib [file join $libdir [file tail [lindex [corners::get $corner lib] 0]]]
    set libfile($corner) $lib
    foreach cell $logic {
        set info $char_cell($cell)
        foreach arc [dict get $info arcs] {
            lassign $arc from to sense
            set tables($cell,$corner,$from,$to) \
                [lib_tables $lib $cell $from $to $sense [dict get $info slews] [dict get $info loads]]
            # Midpoints, and grid at tt
            set sets [list mid [mids [dict get $info slews]] [mids [dict get $info loads]]]
            if {$corner eq $grid_corner} {
                lappend sets grid [dict get $info slews] [dict get $info loads]
            }
            # One job a slew
            foreach {set slews loads} $sets {
                foreach slew $slews {
                    set name [string map {. p} "${corner}_${cell}_${from}_${to}_${set}_$slew"]
                    lappend jobs [list $name $cell $corner $from $to $sense $set $slew $loads 0]
                }
            }
        }
    }
}

# --- Runs ------------------------------------------------------------------
# One folder a worker
set rundir [file join $root build midpoints]
file delete -force $rundir
for {set k 0} {$k < $njobs} {incr k} {
    file mkdir [file join $rundir w$k]
    file copy $spiceinit [file join $rundir w$k]
}
# Drop old reports
file delete -force [file join $outdir char-midpoints.md] [file join $outdir char-midpoints.csv]

# Run a deck that stops with "timestep too small" again with a 10% smaller time step, at
# most twice: ngspice-45 sometimes fails its very last step before a breakpoint or the
# end (the figures before it are whole), and which run does so changes with the step.
set max_tries 3
set retried {}
proc on_read {ch k job file} {
    global buf logtext running queue max_tries retried
    append buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} err]
    lassign $job name
    set try [lindex $job 9]
    # Log of the run
    set f [open [file join $::rundir w$k $file.log] w]
    puts -nonewline $f $buf($ch)
    close $f
    dict unset running $k
    # Rerun, or keep the log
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

# Start runs on free workers
set here [pwd]
set t0 [clock milliseconds]
set running {}
set queue $jobs
while {[llength $queue] > 0 || [dict size $running] > 0} {
    for {set k 0} {$k < $njobs && [llength $queue] > 0} {incr k} {
        if {[dict exists $running $k]} continue
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set try [lindex $job 9]
        set name [lindex $job 0][expr {$try ? "_try[expr {$try + 1}]" : ""}]
        set dir [file join $rundir w$k]
        set f [open [file join $dir $name.sp] w]
        puts -nonewline $f [deck {*}[lrange $job 1 5] {*}[lrange $job 7 8] [expr {1.0 - 0.1 * $try}]]
        close $f
        cd $dir
        set ch [open "|env PDK=ihp-sg13g2 ngspice -b $name.sp </dev/null 2>@1" r]
        cd $here
        fconfigure $ch -blocking 0
        set buf($ch) ""
        fileevent $ch readable [list on_read $ch $k $job $name]
        dict set running $k $name
    }
    vwait ::tick
}
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]

# --- Figures ---------------------------------------------------------------
# Check all before writing
set rows {}
set by_table {}
set failed 0
foreach job $jobs {
    lassign $job name cell corner from to sense set slew loads
    if {![info exists logtext($name)]} { puts stderr "midpoints: $name: no log"; incr failed; continue }
    set log $logtext($name)
    set where [file join build midpoints $worker_of($name)]
    # ngspice errors in the log
    set cause [expr {[info exists logtext($name,rc)] ? "ngspice exited with an error" : ""}]
    foreach pat {{[Ee]rror} {failed} {[Tt]imestep too small} {singular matrix}} {
        if {$cause eq "" && [regexp -line "^.*$pat.*\$" $log line]} { set cause "ngspice: [string trim $line]" }
    }
    if {$cause ne ""} { puts stderr "midpoints: $name: $cause (see $where)"; incr failed; continue }
    # Figures of each load
    set vdd [corners::get $corner vdd]
    foreach load $loads {
        set cl [fmt [expr {$load * 1e-12}]]
        set got {}
        foreach tag {R F} edge {rise fall} rail [list $vdd 0] {
            set hits [regexp -all -inline -line "^$tag [string map {. \\. + \\+} $cl] (.*)\$" $log]
            set vals [lindex $hits 1]
            set why ""
            if {[llength $hits] != 2 || [llength $vals] != 3 || 0 in [lmap v $vals {string is double -strict $v}]} {
                set why "figures \"$vals\""
            } elseif {abs([lindex $vals 2] - $rail) > 0.01 * $vdd} {
                # Output not settled
                set why "output ends at [lindex $vals 2] V, not settled"
            }
            if {$why ne ""} { puts stderr "midpoints: $name: load $load pF, output $edge: $why"; break }
            lappend got {*}[lrange $vals 0 1]
        }
        if {[llength $got] != 4} { incr failed; continue }
        lassign $got d_or s_or d_of s_of
        # Liberty against ngspice
        foreach {table sim} [list cell_rise $d_or cell_fall $d_of rise_transition $s_or fall_transition $s_of] {
            if {$sim <= 0} { puts stderr "midpoints: $name: load $load: $table $sim"; incr failed; continue }
            set sim_ns [expr {$sim * 1e9}]
            set lib_ns [libread::interp [dict get $tables($cell,$corner,$from,$to) $table] $slew $load]
            set err_ps [expr {($lib_ns - $sim_ns) * 1e3}]
            set err_pct [expr {100.0 * ($lib_ns - $sim_ns) / $sim_ns}]
            set lim [expr {max(abs($sim_ns) * 1e3 * $tol_pct / 100.0, $tol_ps)}]
            set row [list $set $cell $corner "$from->$to" $table $slew $load $lib_ns $sim_ns $err_ps $err_pct $lim [expr {abs($err_ps) <= $lim}]]
            lappend rows $row
            dict lappend by_table [list $set $corner $cell $table] $row
        }
    }
}
if {$failed} { fail "$failed run(s) or figure(s) failed: nothing written" }
# Every figure present
set want 0
foreach job $jobs { incr want [expr {4 * [llength [lindex $job 8]]}] }
if {[llength $rows] != $want} { fail "[llength $rows] figures, $want expected" }

# --- Points ----------------------------------------------------------------
# One row a figure
file mkdir $outdir
set f [open [file join $outdir char-midpoints.csv] w]
puts $f "set,cell,corner,arc,table,slew_ns,load_pf,liberty_ns,ngspice_ns,error_ps,error_pct,allowed_ps,pass"
foreach r $rows {
    lassign $r set cell corner arc table slew load lib sim eps epct lim ok
    puts $f [join [list $set $cell $corner $arc $table $slew $load [fmt $lib] [fmt $sim] \
        [format %.3f $eps] [format %.3f $epct] [format %.3f $lim] [expr {$ok ? "yes" : "no"}]] ,]
}
close $f

# --- Report ----------------------------------------------------------------
# Path from the repository
proc from_root {path} {
    return [expr {[string first $::root/ $path] == 0 ? [string range $path [string length $::root/] end] : $path}]
}
# Command as run
set out [expr {[string first $root/ $outdir] == 0 ? [from_root $outdir] : "OUTDIR"}]
set cmd "tclsh char/midpoints.tcl"
if {$njobs != 4} { append cmd " -j $njobs" }
if {$libdir ne [file join $root lib]} { append cmd " -lib [from_root $libdir]" }
append cmd " $out"
# Title and run
set nruns [expr {[llength $jobs] + [llength $retried]}]
set md "# NLDM tables between grid points\n\n"
append md "Generated by `$cmd`, run from the repository.\n"
append md "`make midpoints` runs it and copies this report to doc/; the same run wrote every point to\n"
append md "$out/char-midpoints.csv. $ngver; [llength $jobs] decks, [llength $rows] figures; $nruns ngspice runs\n"
append md "($njobs at once, [llength $retried] run again after \"timestep too small\"); wall time [format %.0f $wall] s.\n"
append md "Every figure below is from that run.\n\n"

# Method and parameters
append md "## 1 Method\n\n"
append md "Each figure is a second simulation of the extracted netlist, held against what bilinear\n"
append md "interpolation of the Liberty table gives at the same point (OpenSTA reads the tables\n"
append md "linearly in each index). A midpoint lies at the geometric mean of two neighbouring grid\n"
append md "indices: the grids step geometrically, so it is the middle of each step as the grid sees\n"
append md "it. Error = Liberty - ngspice; % of the ngspice figure. The parameters and their sources:\n\n"
append md "| parameter | value | source |\n|---|---|---|\n"
foreach corner $corner_names {
    append md "| corner $corner | [corners::model_lib $corner], [corners::get $corner vdd] V, [corners::get $corner temp] C,\
        BIAS [corners::bias_v $corner] V; [file tail $libfile($corner)] | signoff/isotap.limits.toml; BIAS char/corners.tcl |\n"
}
foreach cell $logic {
    set info $char_cell($cell)
    append md "| $cell grid | slews [join [dict get $info slews] {, }] ns; loads [join [dict get $info loads] {, }] pF | char/cells.tcl |\n"
    append md "| $cell midpoints | slews [join [mids [dict get $info slews]] {, }] ns; loads [join [mids [dict get $info loads]] {, }] pF | geometric mean of neighbours |\n"
}
append md "| delay, slew | 50% in to 50% out; 20-80% of the output swing | char/char.tcl |\n"
append md "| input | straight ramp, 0-100% in slew / 0.6 | char/char.tcl |\n"
append md "| time step | at most ramp / 25, 0.25 to 2 ps (a rerun: 10% less a try, $max_tries tries) | char/midpoints.tcl |\n"
append md "| runs | one transient an input edge and load, from the operating point before it; ends $settle_ns_per_pf ns/pF after the ramp, output within 1% of its rail | char/midpoints.tcl |\n"
append md "| limit | within $tol_pct% or $tol_ps ps of ngspice, whichever is looser | arcs tolerance, `signoff help models` |\n\n"

# One miss, as a row
proc miss_line {r} {
    lassign $r set cell corner arc table slew load lib sim eps epct lim
    return [list $set $cell $corner $table $slew $load [fmt $lib] [fmt $sim] [format %+.2f $eps] [format %+.2f $epct] [format %.2f $lim]]
}

# Midpoint and grid sections
set misses {}
set section 2
foreach {set title intro} {
    mid  "Between grid points"
    "The table gives, for each cell, corner and table, the largest error at the 6 x 6 midpoints
by % and by ps, where it lies and the other figure there; of limit: the largest error as a
share of what the limit allows at its point."
    grid "At grid points"
    "At $grid_corner the 7 x 7 grid points are simulated as well, a second check of the
characteriser's tables; the columns are those of section 2."
} {
    append md "## $section $title\n\n[subst $intro]\n\n"
    append md "| row | cell | corner | table | worst % | at (slew ns, load pF) | ps there | worst ps | at (slew ns, load pF) | % there | of limit | misses |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    set n 0
    dict for {key rs} $by_table {
        lassign $key points corner cell table
        if {$points ne $set} continue
        # Worst errors, limit share, misses
        lassign [list [lindex $rs 0] [lindex $rs 0] 0.0 {}] wp wa share missed
        foreach r $rs {
            if {abs([lindex $r 10]) > abs([lindex $wp 10])} { set wp $r }
            if {abs([lindex $r 9]) > abs([lindex $wa 9])} { set wa $r }
            set share [expr {max($share, abs([lindex $r 9]) / [lindex $r 11])}]
            if {![lindex $r 12]} { lappend missed $r }
        }
        lappend misses {*}$missed
        append md "| [string toupper [string index $set 0]][incr n] | $cell | $corner | $table |\
            [format %+.2f [lindex $wp 10]] | [lindex $wp 5], [lindex $wp 6] | [format %+.2f [lindex $wp 9]] |\
            [format %+.2f [lindex $wa 9]] | [lindex $wa 5], [lindex $wa 6] | [format %+.2f [lindex $wa 10]] |\
            [format %.2f $share] | [llength $missed] of [llength $rs] |\n"
    }
    append md "\n"
    incr section
}
# Misses section
append md "## $section Misses\n\n"
if {$misses eq {}} {
    append md "None: every point is within the limit.\n"
} else {
    append md "Each point outside the limit, with the figures on both sides:\n\n"
    append md "| points | cell | corner | table | slew (ns) | load (pF) | Liberty (ns) | ngspice (ns) | error (ps) | error % | allowed (ps) |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $misses { append md "| [join [miss_line $r] { | }] |\n" }
}
set f [open [file join $outdir char-midpoints.md] w]
puts -nonewline $f $md
close $f

# --- Verdict ---------------------------------------------------------------
# Reruns and summary
foreach r $retried { puts "midpoints: run again: $r" }
puts "midpoints: [llength $jobs] decks, $nruns ngspice runs, [llength $rows] figures, wall time [format %.0f $wall] s"
puts "midpoints: report [file join $outdir char-midpoints.md]"
# Misses, exit 3
if {$misses ne {}} {
    foreach r $misses {
        lassign [miss_line $r] set cell corner table slew load lib sim eps epct lim
        puts "MISS $set $cell $corner $table slew $slew ns load $load pF: Liberty $lib ns, ngspice $sim ns,\
            $eps ps ($epct%), allowed $lim ps"
    }
    puts "midpoints: [llength $misses] point(s) outside $tol_pct% or $tol_ps ps"
    exit 3
}
puts "midpoints: every point within $tol_pct% or $tol_ps ps"
exit 0
