# ==========================================================================
# diodes.tcl   Reverse leakage of the antenna diodes
# ==========================================================================

set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo char corners.tcl]
source [file join $repo char netlist.tcl]
source [file join $repo char spice.tcl]
source [file join $repo study files.tcl]
package require sha256

namespace eval diodes {
    # Diodes: the kit's subcircuits
    variable kinds {dantenna dpantenna}
    # gmin of the two runs of every figure, S
    variable gmins {1e-15 1e-14}
    # Kit facts and hand figures: largest difference, and largest factor
    variable fact_limit 0.01
    variable hand_factor 1.5
    # Fit terms: least share of a structure's current
    variable share_limit 0.01
    # Scaling words: largest distance from a ratio
    variable ratio_band 0.10
    # Boltzmann constant over the elementary charge, V/K; 0 C in K
    variable k_over_q 8.617333262e-5
    variable kelvin 273.15
    # Fit terms: name, unit, column of {A P N}, words
    variable terms {
        ja pA/um2    0 {per-area}
        jp pA/um     1 {per-perimeter}
        jd pA/device 2 {per-device}
    }
}

# Join the message into one line: a reader may quote lines of its file.
proc fail {msg} {
    puts stderr "study/diodes.tcl: [regsub -all {\s*\n\s*} [string trim $msg] { }]"
    exit 1
}

# --- Formats ---------------------------------------------------------------
# Four significant digits, trailing zeros kept, no trailing point
proc diodes::g4 {x} {
    if {$x == 0} { return 0 }
    return [string trimright [format %#.4g $x] .]
}

# Seven significant digits, exponent form
proc diodes::e6 {x} {
    if {$x == 0} { return 0 }
    return [format %.6e $x]
}

# Thirteen significant digits, exponent form: the floor's extrapolation reads back
proc diodes::e12 {x} {
    if {$x == 0} { return 0 }
    return [format %.12e $x]
}

# Three decimals
proc diodes::f3 {x} {
    set s [format %.3f $x]
    if {$s eq "-0.000"} { set s 0.000 }
    return $s
}

# Percent, three decimals
proc diodes::share {x} {
    return "[format %.3f [expr {100.0 * $x}]]%"
}

# Signed percent, three decimals
proc diodes::pct {x} {
    set s [format %+.3f [expr {100.0 * $x}]]
    if {$s eq "-0.000"} { set s +0.000 }
    return "$s%"
}

# Voltage and temperature in a run folder's name: 1p20V-25C
proc diodes::vt_name {vdd temp} {
    set t [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    return "[string map {. p} [format %.2f $vdd]]V-${t}C"
}

# --- Netlist reader --------------------------------------------------------
# SI value of a netlist number: plain, or with a u, n or p suffix
proc diodes::number {text} {
    set scale {"" 1 u 1e-6 n 1e-9 p 1e-12}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([unpUNP]?)$} \
            $text -> mant suffix]} {
        error "\"$text\" is no number"
    }
    return [expr {double($mant) * [dict get $scale [string tolower $suffix]]}]
}

# Diodes of .subckt CELL: {ports PORTS devices {{KIND NAME W L} ...}}, W and L in um
proc diodes::read_netlist {path cell} {
    variable kinds
    set lines [netlist::lines $path]
    lassign [netlist::subckt $lines $cell $path] ports body
    # Ports: A and the rails; BIAS may be absent
    foreach port {A VDD VSS} {
        if {$port ni $ports} { error "$path: .subckt $cell has no $port port" }
    }
    foreach port $ports {
        if {$port ni {A VDD VSS BIAS}} { error "$path: .subckt $cell port $port is no rail and not A" }
    }
    # Nodes of each diode: anode, cathode
    set nodes {dantenna {VSS A} dpantenna {A VDD}}
    set devices {}
    foreach line [lrange $body 1 end-1] {
        set tok [regexp -all -inline {\S+} $line]
        if {$tok eq {} || [string index [lindex $tok 0] 0] eq "*"} continue
        # Read every line that names a diode; skip the rest.
        if {![regexp -nocase {dp?antenna} $line]} continue
        set where "$path: can't read \"[string trim $line]\""
        set kind [string tolower [lindex $tok 3]]
        if {![string match -nocase x* [lindex $tok 0]] || $kind ni $kinds} {
            error "$where: not X NAME ANODE CATHODE dantenna|dpantenna W L"
        }
        set name [lindex $tok 0]
        set want [dict get $nodes $kind]
        if {[string toupper [lrange $tok 1 2]] ne $want} {
            error "$where: $kind on [lrange $tok 1 2], not $want (anode cathode)"
        }
        # Parameters: w and l once each; a and p optional
        set par {}
        foreach item [lrange $tok 4 end] {
            if {![regexp {^([A-Za-z]+)=(.+)$} $item -> key value]} {
                error "$where: \"$item\" is no KEY=VALUE"
            }
            set key [string tolower $key]
            if {$key ni {w l a p}} { error "$where: parameter $key is not w, l, a or p" }
            if {[dict exists $par $key]} { error "$where: $key given twice" }
            if {[catch {number $value} v]} { error "$where: $key: $v" }
            dict set par $key $v
        }
        foreach key {w l} {
            if {![dict exists $par $key]} { error "$where: no $key" }
            set v [dict get $par $key]
            if {!($v >= 1e-9 && $v <= 1e-3)} { error "$where: $key is $v m, not 1 nm to 1 mm" }
        }
        set w [expr {[dict get $par w] * 1e6}]
        set l [expr {[dict get $par l] * 1e6}]
        # The kit's subcircuit computes its area and perimeter from w and l alone.
        set checks [list a [expr {$w * $l}] 1e12 um2 "w x l" p [expr {2 * ($w + $l)}] 1e6 um "2 (w + l)"]
        foreach {key want unit uname how} $checks {
            if {![dict exists $par $key]} continue
            set got [expr {[dict get $par $key] * $unit}]
            if {abs($got - $want) > 0.01 * $want} {
                error "$where: $key is [format %.4g $got] $uname, $how is [format %.4g $want] $uname:\
                    the kit's $kind takes its size from w and l"
            }
        }
        lappend devices [list $kind $name $w $l]
    }
    if {$devices eq {}} { error "$path: .subckt $cell has no dantenna and no dpantenna" }
    return [dict create ports $ports devices $devices]
}

# Area um2, perimeter um and count of one diode's devices: {A P N}
proc diodes::size {devices kind} {
    set a 0.0
    set p 0.0
    set n 0
    foreach dev $devices {
        lassign $dev k name w l
        if {$k ne $kind} continue
        set a [expr {$a + $w * $l}]
        set p [expr {$p + 2 * ($w + $l)}]
        incr n
    }
    return [list $a $p $n]
}

# Netlist of one probe structure: a dantenna and a dpantenna on A, each W x L um
proc diodes::probe_netlist {path name w l} {
    set f [open $path w]
    puts $f "* $name: one dantenna and one dpantenna of $w x $l um on A (study/diodes.tcl)"
    puts $f ".subckt $name A VDD VSS"
    puts $f "XDN VSS A dantenna w=${w}u l=${l}u"
    puts $f "XDP A VDD dpantenna w=${w}u l=${l}u"
    puts $f ".ends $name"
    close $f
}

# --- Model cards -----------------------------------------------------------
# Parameters of every .MODEL NAME D card: {NAME {KEY VALUE ...} ...}, keys in lower case
proc diodes::cards {path} {
    set out {}
    foreach line [netlist::lines $path] {
        if {![regexp -nocase {^\s*\.model\s+(\S+)\s+d\s*\((.*)\)\s*$} $line -> name body]} continue
        regsub -all {\s*=\s*} [string trim $body] = body
        set par {}
        foreach item [regexp -all -inline {\S+} $body] {
            if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $item -> key value]} {
                error "$path: .MODEL $name: can't read \"$item\""
            }
            dict set par [string tolower $key] $value
        }
        dict set out [string tolower $name] $par
    }
    return $out
}

# One parameter of a card, its default if absent
proc diodes::card_value {cards model key {default ""}} {
    set par [dict get $cards $model]
    if {![dict exists $par $key]} {
        if {$default eq ""} { error "model card $model has no $key" }
        return $default
    }
    set v [dict get $par $key]
    if {![string is double -strict $v]} { error "model card $model: $key $v is no number" }
    return $v
}

# Elements of the kit's subcircuit KIND: {{MODEL SCALE} ...}, SCALE area, perimeter or a
# count of corners
proc diodes::elements {path kind cards} {
    lassign [netlist::subckt [netlist::lines $path] $kind $path] ports body
    # Size parameters as the kit writes them: area um2, perimeter um from w and l
    set expect {dev_a (l*w)/1p dev_p (l+w)/0.5u}
    set params {}
    foreach line $body {
        set tok [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $tok 0]] ne ".params"} continue
        foreach item [lrange $tok 1 end] {
            if {[regexp {^([A-Za-z_]+)=(.+)$} $item -> key value]} {
                dict set params [string tolower $key] $value
            }
        }
    }
    foreach {key want} $expect {
        if {![dict exists $params $key] || [dict get $params $key] ne $want} {
            error "$path: subckt $kind: [string toupper $key] is not $want"
        }
    }
    if {![dict exists $params dev_c] || ![string is double -strict [dict get $params dev_c]]} {
        error "$path: subckt $kind: DEV_C is no number"
    }
    set out {}
    foreach line $body {
        set tok [regexp -all -inline {\S+} $line]
        if {![string match -nocase d* [lindex $tok 0]]} continue
        if {[llength $tok] != 5 || ![regexp -nocase {^area=(dev_[apc])$} [lindex $tok 4] -> dev]} {
            error "$path: subckt $kind: can't read \"[string trim $line]\""
        }
        set model [string tolower [lindex $tok 3]]
        if {![dict exists $cards $model]} { error "$path: subckt $kind: no .MODEL $model" }
        set scale [dict get [list dev_a area dev_p perimeter dev_c [dict get $params dev_c]] \
            [string tolower $dev]]
        lappend out [list $model $scale]
    }
    if {$out eq {}} { error "$path: subckt $kind has no D element" }
    return $out
}

# ngspice's saturation current of a card at T C, per unit of its area factor, A
proc diodes::sat_current {cards model temp} {
    variable k_over_q
    variable kelvin
    set is   [card_value $cards $model is]
    set n    [card_value $cards $model n 1]
    set xti  [card_value $cards $model xti 3]
    set eg   [card_value $cards $model eg 1.11]
    set tnom [expr {[card_value $cards $model tnom 27] + $kelvin}]
    set t    [expr {$temp + $kelvin}]
    set vt   [expr {$k_over_q * $t}]
    return [expr {$is * exp(($t / $tnom - 1) * $eg / ($n * $vt) + $xti / $n * log($t / $tnom))}]
}

# Breakdown tail of a card at V volts reverse and T C, A: ibv exp(-(bv(T) - V)/(nbv Vt))
proc diodes::tail_current {cards model vdd temp} {
    variable k_over_q
    variable kelvin
    set ibv  [card_value $cards $model ibv]
    set bv   [card_value $cards $model bv]
    set nbv  [card_value $cards $model nbv 1]
    set tcv  [card_value $cards $model tcv 0]
    set tnom [card_value $cards $model tnom 27]
    set vt   [expr {$k_over_q * ($temp + $kelvin)}]
    set bvt  [expr {$bv - $tcv * ($temp - $tnom)}]
    return [expr {$ibv * exp(-($bvt - $vdd) / ($nbv * $vt))}]
}

# Saturation currents of one device, A um2 and P um, at T C: summed over its elements
proc diodes::device_sat {cards elements temp a p} {
    set sum 0.0
    foreach el $elements {
        lassign $el model scale
        if {[string is double -strict $scale]} {
            set factor $scale
        } else {
            set factor [dict get [list area $a perimeter $p] $scale]
        }
        set sum [expr {$sum + $factor * [sat_current $cards $model $temp]}]
    }
    return $sum
}

# --- Figures ---------------------------------------------------------------
# Current at zero gmin: the straight line through (g1, i1) and (g2, i2)
proc diodes::zero_gmin {g1 i1 g2 i2} {
    if {$g1 == $g2} { error "the two gmin values are equal" }
    return [expr {$i1 - $g1 * ($i2 - $i1) / ($g2 - $g1)}]
}

# A current at the floor is no larger than the gmin term it was extrapolated from.
proc diodes::at_floor {i1 i0} {
    return [expr {abs($i0) <= abs($i1 - $i0)}]
}

# Least squares I = Ja A + Jp P + Jd N over rows {NAME A P N I}: {{JA JP JD} RESIDUALS}
proc diodes::fit {rows} {
    if {[llength $rows] < 3} { error "fit: [llength $rows] structures for three terms" }
    # Scale each column to unit length, so the pivot test reads alike for every term.
    set norm {0.0 0.0 0.0}
    foreach row $rows {
        for {set j 0} {$j < 3} {incr j} {
            lset norm $j [expr {[lindex $norm $j] + [lindex $row [expr {$j + 1}]] ** 2}]
        }
    }
    set norm [lmap v $norm {
        if {!($v > 0)} { error "fit: a column of A, P or N is all zero: singular" }
        expr {sqrt($v)}
    }]
    # Normal equations
    set m {}
    for {set i 0} {$i < 3} {incr i} {
        set r {}
        for {set j 0} {$j < 3} {incr j} {
            set s 0.0
            foreach row $rows {
                set s [expr {$s + [lindex $row [expr {$i + 1}]] / [lindex $norm $i] \
                    * [lindex $row [expr {$j + 1}]] / [lindex $norm $j]}]
            }
            lappend r $s
        }
        set s 0.0
        foreach row $rows {
            set s [expr {$s + [lindex $row [expr {$i + 1}]] / [lindex $norm $i] * [lindex $row 4]}]
        }
        lappend r $s
        lappend m $r
    }
    # Gauss elimination, partial pivots
    for {set c 0} {$c < 3} {incr c} {
        set best $c
        for {set i $c} {$i < 3} {incr i} {
            if {abs([lindex $m $i $c]) > abs([lindex $m $best $c])} { set best $i }
        }
        if {abs([lindex $m $best $c]) < 1e-9} {
            error "fit: the structures do not separate area, perimeter and device count: singular"
        }
        set tmp [lindex $m $c]
        lset m $c [lindex $m $best]
        lset m $best $tmp
        for {set i [expr {$c + 1}]} {$i < 3} {incr i} {
            set f [expr {[lindex $m $i $c] / [lindex $m $c $c]}]
            for {set j $c} {$j < 4} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] - $f * [lindex $m $c $j]}]
            }
        }
    }
    set x {0.0 0.0 0.0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set s [lindex $m $i 3]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set s [expr {$s - [lindex $m $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$s / [lindex $m $i $i]}]
    }
    set x [lmap v $x n $norm {expr {$v / $n}}]
    # Residuals
    set res {}
    foreach row $rows {
        lassign $row name a p n i
        lassign $x ja jp jd
        lappend res [expr {$i - ($ja * $a + $jp * $p + $jd * $n)}]
    }
    return [list $x $res]
}

# Whether each term can be derived: {TERM {yes|no SHARE STRUCTURE WORDS} ...}. A term is a
# number when, at the structure above the gmin floor where its share of the current is
# greatest, it carries at least share_limit of that structure's current and more than the
# fit's largest residual. rows: {NAME A P N I FLOOR}, FLOOR 1 at the gmin floor.
proc diodes::derive {rows coeffs residuals} {
    variable terms
    variable share_limit
    set live [lmap row $rows {if {[lindex $row 5]} continue; set row}]
    set worst 0.0
    foreach r $residuals { set worst [expr {max($worst, abs($r))}] }
    set out {}
    foreach {term unit col words} $terms {
        set coef [lindex $coeffs $col]
        if {$live eq {}} {
            dict set out $term [list no "" "" \
                "not derivable: the model gives no reverse current above the gmin floor"]
            continue
        }
        # Greatest share, first structure on a tie
        set best ""
        set share -1.0
        foreach row $live {
            set c [expr {abs($coef * [lindex $row [expr {$col + 1}]])}]
            set s [expr {$c / abs([lindex $row 4])}]
            if {$s > $share} { set share $s; set best $row; set part $c }
        }
        set where [lindex $best 0]
        if {$share < $share_limit} {
            # The term that carries most of that structure's current
            set top ""
            set topc -1.0
            foreach {t u k w} $terms {
                set c [expr {abs([lindex $coeffs $k] * [lindex $best [expr {$k + 1}]])}]
                if {$c > $topc} { set topc $c; set top $w }
            }
            dict set out $term [list no $share $where \
                "not derivable: below the $top term's resolution ([share $share] at $where,\
                under [format %g [expr {100 * $share_limit}]]%)"]
        } elseif {$part <= $worst} {
            dict set out $term [list no $share $where \
                "not derivable: no larger than the fit's largest residual, [g4 $worst] pA"]
        } else {
            dict set out $term [list yes $share $where ""]
        }
    }
    return $out
}

# Key of the greatest value of {KEY VALUE ...}, the first on a tie
proc diodes::greatest {pairs} {
    set best ""
    foreach {key value} $pairs {
        if {$best eq "" || $value > $top} { set best $key; set top $value }
    }
    return $best
}

# Words for a ratio of currents against the area and perimeter ratios, the area ratio the
# greater
proc diodes::scaling_words {ratio area_ratio perim_ratio} {
    variable ratio_band
    if {!($area_ratio > $perim_ratio && $perim_ratio > 1)} {
        error "scaling: area ratio $area_ratio, perimeter ratio $perim_ratio: not area > perimeter > 1"
    }
    foreach {target words} [list $area_ratio "with area" $perim_ratio "with perimeter" \
            1.0 "not at all: a per-device current"] {
        if {abs($ratio / $target - 1) <= $ratio_band} { return $words }
    }
    set r [g4 $ratio]
    set a [format %g $area_ratio]
    set p [format %g $perim_ratio]
    if {$ratio > $area_ratio} { return "faster than area: ratio $r, above the area ratio $a" }
    if {$ratio > $perim_ratio} {
        return "with area and perimeter together: ratio $r, between the perimeter ratio $p and\
            the area ratio $a"
    }
    if {$ratio > 1} {
        return "with perimeter and a per-device part together: ratio $r, between 1 and the\
            perimeter ratio $p"
    }
    return "against size: ratio $r, below 1"
}

# Fail when a simulated figure is more than fact_limit off the stated one
proc diodes::check_fact {what stated simulated} {
    variable fact_limit
    set d [expr {$simulated / $stated - 1}]
    if {abs($d) > $fact_limit} {
        fail "kit fact $what: simulated [g4 $simulated] pA, stated [g4 $stated] pA, [pct $d] off\
            (limit [format %g [expr {100 * $fact_limit}]]%)"
    }
    return $d
}

# Fail when a hand figure and its simulated figure differ by more than hand_factor
proc diodes::check_hand {what hand simulated} {
    variable hand_factor
    if {!($hand > 0) || !($simulated > 0)} {
        fail "hand calculation $what: hand [g4 $hand] pA, simulated [g4 $simulated] pA: not both\
            positive"
    }
    set f [expr {max($hand / $simulated, $simulated / $hand)}]
    if {$f > $hand_factor} {
        fail "hand calculation $what: hand [g4 $hand] pA, simulated [g4 $simulated] pA, a factor\
            [format %.3f $f] apart (limit $hand_factor)"
    }
    return [expr {$hand / $simulated - 1}]
}

# Run as a script only; a test sources the procedures above.
if {[file normalize [info script]] ne [file normalize $::argv0]} return

# --- Runs ------------------------------------------------------------------
# One deck: the structure NAME, its two states at each gmin, at VDD volts and T C, with the
# models of CORNER. Returns {STATE,GMIN REVERSE_CURRENT ...}, A.
proc run_structure {name netlist ports corner vdd temp states rundir} {
    global spiceinit
    # Run folder
    file delete -force $rundir
    file mkdir $rundir
    file copy $spiceinit [file join $rundir .spiceinit]
    file copy $netlist [file join $rundir $name.spice]
    # Rails of each state: the diode's reverse bias, the other diode at 0 V
    set rails {
        dantenna  {A 1 VDD 1 VSS 0}
        dpantenna {A 0 VDD 1 VSS 0}
    }
    set d {}
    lappend d "* isotap diode study: $name, $vdd V, $temp C, models of $corner (study/diodes.tcl)"
    lappend d ".lib cornerMOSlv.lib [corners::model_lib $corner]"
    lappend d ".lib cornerDIO.lib [corners::diode_lib $corner]"
    lappend d ".include $name.spice"
    lappend d ".option gmin=[lindex $diodes::gmins 0]"
    lappend d ".temp $temp"
    lappend d "xdut $ports $name"
    lappend d "vin_A A 0 dc 0"
    lappend d "vsup_VDD VDD 0 dc $vdd"
    lappend d "vsup_VSS VSS 0 dc 0"
    if {"BIAS" in $ports} { lappend d "vsup_BIAS BIAS 0 dc [expr {$corners::bias_frac * $vdd}]" }
    lappend d ".control"
    lappend d "set num_threads=1"
    lappend d "set numdgt=15"
    foreach g $diodes::gmins {
        lappend d "option gmin=$g"
        foreach state $states {
            foreach {rail on} [dict get $rails $state] {
                set src [expr {$rail eq "A" ? "vin_A" : "vsup_$rail"}]
                lappend d "alter $src dc=[expr {$on ? $vdd : 0}]"
            }
            lappend d "echo @run $state $g"
            # Destroy the vectors first, so none of an earlier run stands in for a failed one.
            lappend d "destroy all"
            lappend d "op"
            lappend d "echo @plot \$curplot"
            lappend d "print vin_a#branch"
        }
    }
    spice::write_deck $rundir diodes.cir $d

    # Run ngspice
    set log [file join $rundir ngspice.log]
    set where "$name, $vdd V, $temp C"
    if {[catch {spice::run $rundir diodes.cir ngspice.log} text]} { fail "$where: $text" }
    # Read back each run
    set out {}
    set cur ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^@run (\S+) (\S+)$} $line -> state g]} { set cur [list $state $g]; continue }
        if {$cur eq ""} continue
        if {[regexp {^@plot (\S+)$} $line -> plot]} {
            if {![string match op* $plot]} {
                fail "$where: [join $cur { at gmin }]: no operating point, see $log"
            }
            continue
        }
        if {[regexp {^vin_a#branch = (\S+)$} $line -> v]} {
            if {![string is double -strict $v]} { fail "$where: ngspice printed vin_a#branch = $v" }
            # Reverse sense: into VSS from A for dantenna, into A from VDD for dpantenna
            lassign $cur state g
            dict set out $state,$g [expr {$state eq "dantenna" ? -$v : $v}]
            set cur ""
        }
    }
    foreach g $diodes::gmins {
        foreach state $states {
            if {![dict exists $out $state,$g]} {
                fail "$where: no current of $state at gmin $g, see $log"
            }
        }
    }
    return $out
}

# --- Command line ----------------------------------------------------------
set usage "usage: tclsh study/diodes.tcl \[-limits FILE\] \[-netlists DIR\] OUTDIR CELL \[CELL ...\]"
set limits [file join $repo signoff isotap.limits.toml]
set netdir [file join $repo build extracted]
study_command_line study/diodes.tcl $usage {-limits limits -netlists netdir}
# Delete the results first: a failed run leaves none behind, not even an older one.
set results {diodes.csv diodes-fit.csv diode-table.md}
file delete -force {*}[lmap name $results {file join $outdir $name}]

# --- Kit, tools, corners ---------------------------------------------------
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
if {[auto_execok ngspice] eq ""} { fail "ngspice: not on PATH" }
if {[catch {corners::read $limits} corner_names]} { fail $corner_names }
set models    [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set diode_lib [file join $models diodes.lib]
set dio_lib   [file join $models cornerDIO.lib]
set mos_lib   [file join $models cornerMOSlv.lib]
set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
foreach path [list $diode_lib $dio_lib $mos_lib $spiceinit] {
    if {![file readable $path]} { fail "the kit's [file tail $path] $path: can't read" }
}
# Each corner's model sections
foreach corner $corner_names {
    if {[catch {corners::model_lib $corner; corners::diode_lib $corner} err]} { fail $err }
}
# Model cards and the elements of each diode
if {[catch {
    set cards [diodes::cards $diode_lib]
    foreach kind $diodes::kinds {
        set elements($kind) [diodes::elements $diode_lib $kind $cards]
    }
} err]} {
    fail $err
}

# --- Structures ------------------------------------------------------------
# Probes: name, side um
set probes {probe_1um2 1 probe_100um2 10}
# Check every cell first
array set struct {}
foreach cell $cells {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} { fail "\"$cell\" is no cell name" }
    if {[dict exists $probes $cell] || [string match kit_* $cell]} {
        fail "$cell: a name of the study's own structures"
    }
    if {[info exists struct($cell)]} { fail "$cell named twice" }
    set net [file join $netdir $cell.spice]
    if {![file readable $net]} { fail "$cell: netlist [show $net] missing" }
    if {[catch {diodes::read_netlist $net $cell} info]} { fail $info }
    set struct($cell) [list cell $net $info]
}
# Write and read each probe
file mkdir [file join $outdir run]
foreach {name side} $probes {
    set net [file join $outdir run $name.spice]
    diodes::probe_netlist $net $name $side $side
    if {[catch {diodes::read_netlist $net $name} info]} { fail $info }
    set struct($name) [list probe $net $info]
}
set structures [concat $cells [dict keys $probes]]

# --- Kit facts -------------------------------------------------------------
# Stated per device at gmin 1e-15: diode, V, C, pA; "floor": elements x gmin x V
set kit_facts {
    dantenna  1.2  25  85.0
    dantenna  1.2  125 727.3
    dantenna  1.08 125 677.1
    dpantenna 1.2  25  floor
    dpantenna 1.08 25  floor
}
# Devices: name, w and l um
set kit_devices {kit_0p6um2 {1 0.6} kit_100um2 {10 10}}
set g1 [lindex $diodes::gmins 0]
foreach {name wl} $kit_devices {
    set net [file join $outdir run $name.spice]
    diodes::probe_netlist $net $name {*}$wl
    if {[catch {diodes::read_netlist $net $name} info]} { fail $info }
    set struct($name) [list kit $net $info]
}
# One run a device and condition, with the models of the corner at that temperature
set fact_rows {}
foreach {kind vdd temp stated} $kit_facts {
    set corner ""
    foreach c $corner_names {
        if {[corners::get $c temp] == $temp} { set corner $c; break }
    }
    if {$corner eq ""} { fail "kit fact $kind at $temp C: no corner at $temp C for its models" }
    set how stated
    if {$stated eq "floor"} {
        set stated [expr {[llength $elements($kind)] * $g1 * $vdd * 1e12}]
        set how "[llength $elements($kind)] x gmin x V"
    }
    foreach {name wl} $kit_devices {
        lassign $struct($name) kit net info
        set area [format %g [lindex [diodes::size [dict get $info devices] $kind] 0]]
        set rundir [file join $outdir run $name-[diodes::vt_name $vdd $temp]]
        if {![info exists fact_run($rundir)]} {
            set fact_run($rundir) [run_structure $name $net [dict get $info ports] $corner $vdd \
                $temp $diodes::kinds $rundir]
        }
        set sim [expr {[dict get $fact_run($rundir) $kind,$g1] * 1e12}]
        set d [diodes::check_fact "$kind $area um2 at $vdd V, $temp C" $stated $sim]
        lappend fact_rows [list $kind $area $vdd $temp $corner $how $stated $sim $d \
            run/[file tail $rundir]]
    }
}

# --- Structure runs --------------------------------------------------------
lassign $diodes::gmins g1 g2
array set fig {}
foreach name $structures {
    lassign $struct($name) kind net info
    set devices [dict get $info devices]
    set present [lmap k $diodes::kinds {
        if {[lindex [diodes::size $devices $k] 2] == 0} continue
        set k
    }]
    foreach corner $corner_names {
        set vdd  [corners::get $corner vdd]
        set temp [corners::get $corner temp]
        set rundir [file join $outdir run $name-$corner]
        set got [run_structure $name $net [dict get $info ports] $corner $vdd $temp $present $rundir]
        foreach k $present {
            lassign [diodes::size $devices $k] a p n
            set i1 [expr {[dict get $got $k,$g1] * 1e12}]
            set i2 [expr {[dict get $got $k,$g2] * 1e12}]
            set where "$name $k $corner"
            if {!($i1 > 0)} { fail "$where: [diodes::g4 $i1] pA at gmin $g1 is no reverse current" }
            set i0 [diodes::zero_gmin $g1 $i1 $g2 $i2]
            # gmin term a device: every element of the kit's subcircuit takes gmin x V.
            set slope [expr {($i2 - $i1) * 1e-12 / ($g2 - $g1)}]
            set per [expr {$slope / ($n * $vdd)}]
            set want [llength $elements($k)]
            if {abs($per / $want - 1) > $diodes::fact_limit} {
                fail "$where: gmin term [format %.4f $per] x gmin x V a device, not $want: the second\
                    gmin did not take effect or A carries another element, see $rundir"
            }
            set fig($name,$k,$corner) [list $kind $a $p $n $i1 $i2 $i0 $per run/[file tail $rundir] \
                [diodes::at_floor $i1 $i0]]
        }
    }
}

# --- Fit -------------------------------------------------------------------
array set fitres {}
foreach k $diodes::kinds {
    foreach corner $corner_names {
        set rows {}
        foreach name $structures {
            if {![info exists fig($name,$k,$corner)]} continue
            lassign $fig($name,$k,$corner) kind a p n i1 i2 i0 per run floor
            lappend rows [list $name $a $p $n $i0 $floor]
        }
        if {[catch {diodes::fit [lmap r $rows {lrange $r 0 4}]} got]} { fail "$k $corner: $got" }
        lassign $got coeffs residuals
        set fitres($k,$corner) [list $coeffs $residuals [diodes::derive $rows $coeffs $residuals] $rows]
    }
}

# --- Hand calculations -----------------------------------------------------
# dantenna: the breakdown tail of its area card, one device at the first corner
set first [lindex $corner_names 0]
set hand_vdd  [corners::get $first vdd]
set hand_temp [corners::get $first temp]
set tail_model ""
foreach el $elements(dantenna) {
    if {[lindex $el 1] eq "area"} { set tail_model [lindex $el 0] }
}
if {$tail_model eq ""} { fail "[show $diode_lib]: dantenna has no area element" }
if {[catch {
    set hand_n [expr {[diodes::tail_current $cards $tail_model $hand_vdd $hand_temp] * 1e12}]
    lassign $fig(probe_1um2,dantenna,$first) kind a p n i1 i2 sim_n per run_n
    set left_n [expr {[diodes::device_sat $cards $elements(dantenna) $hand_temp $a $p] * 1e12}]
} err]} {
    fail $err
}
set hand_d_n [diodes::check_hand "dantenna one device at $first" $hand_n $sim_n]
# dpantenna: saturation currents of the 100 um2 probe at the corner where it leaks most
set hot [diodes::greatest [concat {*}[lmap corner $corner_names {
    list $corner [lindex $fig(probe_100um2,dpantenna,$corner) 6]
}]]]
lassign $fig(probe_100um2,dpantenna,$hot) kind a_p p_p n_p i1 i2 sim_p per run_p
set hot_temp [corners::get $hot temp]
set hand_parts {}
if {[catch {
    set hand_p 0.0
    foreach el $elements(dpantenna) {
        lassign $el model scale
        set js [expr {[diodes::sat_current $cards $model $hot_temp] * 1e12}]
        set factor [expr {[string is double -strict $scale] ? $scale : ($scale eq "area" ? $a_p : $p_p)}]
        set hand_p [expr {$hand_p + $js * $factor}]
        lappend hand_parts [list $model $scale $factor $js \
            [diodes::card_value $cards $model is] [diodes::card_value $cards $model n 1] \
            [diodes::card_value $cards $model xti 3] [diodes::card_value $cards $model eg 1.11] \
            [diodes::card_value $cards $model tnom 27]]
    }
} err]} {
    fail $err
}
set hand_d_p [diodes::check_hand "dpantenna 100 um2 probe at $hot" $hand_p $sim_p]
# Reverse-region factor of the area card, left out
set area_card [lindex [lsearch -inline -index 1 $elements(dpantenna) area] 0]
set vt [expr {$diodes::k_over_q * ($hot_temp + $diodes::kelvin)}]
set reverse_factor [expr {(3 * [diodes::card_value $cards $area_card n 1] * $vt \
    / (exp(1) * [corners::get $hot vdd])) ** 3}]

# --- Tables ----------------------------------------------------------------
set csv {}
lappend csv [join {structure kind diode corner vdd temp area_um2 perimeter_um devices i_gmin1_pa \
    i_gmin2_pa current_pa} ,]
foreach k $diodes::kinds {
    foreach corner $corner_names {
        foreach name $structures {
            if {![info exists fig($name,$k,$corner)]} continue
            lassign $fig($name,$k,$corner) kind a p n i1 i2 i0
            lappend csv [join [list $name $kind $k $corner [corners::get $corner vdd] \
                [corners::get $corner temp] [format %.6f $a] [format %.6f $p] $n \
                [diodes::e12 $i1] [diodes::e12 $i2] [diodes::e12 $i0]] ,]
        }
    }
}
set fcsv {}
lappend fcsv "diode,corner,term,value,unit,derived"
foreach k $diodes::kinds {
    foreach corner $corner_names {
        lassign $fitres($k,$corner) coeffs residuals derived
        foreach {term unit col words} $diodes::terms {
            set yes [lindex [dict get $derived $term] 0]
            set value ""
            if {$yes eq "yes"} { set value [diodes::e6 [lindex $coeffs $col]] }
            lappend fcsv [join [list $k $corner $term $value $unit $yes] ,]
        }
    }
}

# --- Document --------------------------------------------------------------
# Paragraph of TEXT, wrapped at 96 columns
proc para {text} {
    global t
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 96} {
            lappend t $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    if {$line ne ""} { lappend t $line }
    lappend t ""
}

# Table row of cells
proc row {args} {
    global t
    lappend t "| [join $args { | }] |"
}

set ver ngspice
catch {regexp {ngspice-[0-9.]+} [exec ngspice -v </dev/null] ver}
set pct_fact  [format %g [expr {100 * $diodes::fact_limit}]]
set pct_share [format %g [expr {100 * $diodes::share_limit}]]
set pct_band  [format %g [expr {100 * $diodes::ratio_band}]]
set t {}
lappend t "# Reverse leakage of the antenna diodes" ""
lappend t "Generated by study/diodes.tcl with $ver, from the repository root:" "`$command`."
para "Every figure names its run, a folder under [from_repo $outdir]/run that holds the deck\
    (diodes.cir), the netlist, the kit's .spiceinit and ngspice's log; section 7 gives each\
    source file's sha256. Currents are in pA, areas in um2, perimeters in um."

# Section 1
lappend t "## 1 Kit facts" ""
para "The study first reproduces the kit's facts in its own runs at gmin $g1 S. dantenna's\
    reverse current a device is the breakdown tail of its area card, ibv x exp(-(bv - V) / (nbv\
    x Vt)), the same for a small and a large device. dpantenna's is the gmin floor alone,\
    [llength $elements(dpantenna)] x gmin x V a device, one gmin term for each D element of the\
    kit's subcircuit; its facts are taken at 25 C, since at 125 C its saturation current rises\
    above the floor (section 3). Each condition runs with the models of the corner at its\
    temperature. A simulated figure more than $pct_fact% off the stated one stops the study."
row diode "area (um2)" V "T (C)" "models of" stated simulated difference run
row --- ---: ---: ---: --- ---: ---: ---: ---
foreach r $fact_rows {
    lassign $r kind area vdd temp corner how stated sim d run
    set st [diodes::g4 $stated]
    if {$how ne "stated"} { set st "$st ($how)" }
    row $kind $area $vdd $temp $corner $st [diodes::g4 $sim] [diodes::pct $d] $run
}
lappend t ""

# Section 2
lappend t "## 2 Scaling probe" ""
lassign [dict get [lindex $struct(probe_1um2) 2] devices] small
lassign [dict get [lindex $struct(probe_100um2) 2] devices] large
lassign [diodes::size [list $small] [lindex $small 0]] sa sp
lassign [diodes::size [list $large] [lindex $large 0]] la lp
set area_ratio  [expr {$la / $sa}]
set perim_ratio [expr {$lp / $sp}]
para "The corners are the specification's (signoff/isotap.limits.toml):"
row corner models "VDD (V)" "T (C)"
row --- --- ---: ---:
foreach corner $corner_names {
    row $corner "[corners::model_lib $corner], [corners::diode_lib $corner]" \
        [corners::get $corner vdd] [corners::get $corner temp]
}
lappend t ""
set small_size "[format %g [lindex $small 2]] x [format %g [lindex $small 3]] um"
set large_size "[format %g [lindex $large 2]] x [format %g [lindex $large 3]] um"
para "Two single devices of each diode, [diodes::f3 $sa] um2 ($small_size) and [diodes::f3 $la] um2\
    ($large_size), show how the reverse current scales: their areas differ by\
    [format %g $area_ratio] and their perimeters by [format %g $perim_ratio]. The table gives both\
    currents at zero gmin (section 3) and their ratio. The words read the ratio against\
    [format %g $area_ratio] (area), [format %g $perim_ratio] (perimeter) and 1 (a per-device\
    current), each within $pct_band%; a pair at the gmin floor has no answer."
row diode corner "I [diodes::f3 $sa] um2" "I [diodes::f3 $la] um2" ratio scales runs
row --- --- ---: ---: ---: --- ---
set said {}
foreach k $diodes::kinds {
    foreach corner $corner_names {
        set s $fig(probe_1um2,$k,$corner)
        set l $fig(probe_100um2,$k,$corner)
        set is [lindex $s 6]
        set il [lindex $l 6]
        set runs "[lindex $s 8], [lindex $l 8]"
        if {[lindex $s 9] || [lindex $l 9]} {
            row $k $corner "at the floor" "at the floor" - "no answer" $runs
            lappend said "- $k at $corner has no answer: the currents lie at the gmin floor."
        } else {
            set ratio [expr {$il / $is}]
            set words [diodes::scaling_words $ratio $area_ratio $perim_ratio]
            row $k $corner [diodes::g4 $is] [diodes::g4 $il] [diodes::g4 $ratio] \
                [lindex [split $words :] 0] $runs
            lappend said "- $k at $corner scales $words."
        }
    }
}
lappend t ""
para "In words:"
lappend t {*}$said ""

# Section 3
lappend t "## 3 Currents at two gmin values" ""
para "Each structure runs at every corner in two states, reverse biased at the corner's VDD: for\
    dantenna, A at VDD and VSS at 0 (the current from A's source into VSS); for dpantenna, A at 0\
    and VDD at the supply (the current from VDD's source into A). In each state the other diode on\
    A is held at 0 V, and the figure is the current of A's source; BIAS, where the cell has it, is\
    held at [format %g $corners::bias_frac] x VDD. Each state runs at gmin $g1 and $g2 S; the\
    current at zero gmin is the straight line through the two, I0 = I1 - g1 (I2 - I1) / (g2 -\
    g1). The gmin term a device, (I2 - I1) / ((g2 - g1) x V x devices), must be\
    [llength $elements(dantenna)] within $pct_fact%, one gmin for each element of the kit's\
    subcircuit, or the study stops. A current at zero gmin no larger than the gmin term it was\
    extrapolated from, |I0| <= I1 - I0, lies at the gmin floor."
row structure diode corner devices "I gmin $g1" "I gmin $g2" I0 "gmin term" floor run
row --- --- --- ---: ---: ---: ---: ---: --- ---
foreach k $diodes::kinds {
    foreach corner $corner_names {
        foreach name $structures {
            if {![info exists fig($name,$k,$corner)]} continue
            lassign $fig($name,$k,$corner) kind a p n i1 i2 i0 per run floor
            row $name $k $corner $n [diodes::g4 $i1] [diodes::g4 $i2] [diodes::g4 $i0] \
                [format %.4f $per] [expr {$floor ? "at the floor" : "above"}] $run
        }
    }
}
lappend t ""

# Section 4
lappend t "## 4 Fit" ""
para "For each diode and corner, I = Ja x A + Jp x P + Jd x N is fitted by least squares to the\
    currents at zero gmin of every structure of section 3, cells and probes, A, P and N being each\
    structure's junction area, perimeter and device count from its netlist. A term is a number only\
    when, at the structure above the gmin floor where its share of the current is greatest, it\
    carries at least $pct_share% of that structure's current and more than the fit's largest\
    residual; $pct_share% is the tolerance the study holds its own reproductions to (section 1).\
    Otherwise the table says why in words. The figures come from the runs of section 3."
set sec 0
foreach k $diodes::kinds {
    foreach corner $corner_names {
        lassign $fitres($k,$corner) coeffs residuals derived rows
        set worst 0.0
        foreach r $residuals { set worst [expr {max($worst, abs($r))}] }
        lappend t "### 4.[incr sec] $k at $corner" ""
        if {[lmap r $rows {if {[lindex $r 5]} continue; set r}] eq {}} {
            para "Every structure's current lies at the gmin floor: the model gives $k no reverse\
                current above it at $corner, so no term is a number."
        } else {
            para "The fit over [llength $rows] structures leaves a largest residual of\
                [diodes::g4 $worst] pA."
        }
        row term value unit "greatest share" derived
        row --- ---: --- --- ---
        foreach {term unit col words} $diodes::terms {
            lassign [dict get $derived $term] yes share where why
            set value -
            set sh -
            if {$yes eq "yes"} { set value [diodes::g4 [lindex $coeffs $col]]; set why yes }
            if {$share ne ""} { set sh "[diodes::share $share] at $where" }
            row "[string totitle $term] ($words)" $value $unit $sh $why
        }
        lappend t ""
    }
}

# Section 5
lappend t "## 5 Leakage by structure" ""
para "The tables tabulate each structure's reverse current per um of diode perimeter and per um2\
    of junction area, in the form of Test Structures for Benchmarking the ESD Robustness of CMOS\
    Technologies, section 10; that document's figures are context, not limits. One table a diode\
    and corner: one row a structure, its current at zero gmin from section 3, then the fit's terms\
    from section 4, words where a figure is not derivable."
set sec 0
foreach k $diodes::kinds {
    foreach corner $corner_names {
        lassign $fitres($k,$corner) coeffs residuals derived rows
        lappend t "### 5.[incr sec] $k at $corner ([corners::get $corner vdd] V,\
            [corners::get $corner temp] C)" ""
        para "The table gives $k's structures at $corner, cells first."
        row structure "area (um2)" "perimeter (um)" devices "I (pA)" "I / P (pA/um)" \
            "I / A (pA/um2)" run
        row --- ---: ---: ---: ---: ---: ---: ---
        foreach name $structures {
            if {![info exists fig($name,$k,$corner)]} continue
            lassign $fig($name,$k,$corner) kind a p n i1 i2 i0 per run floor
            if {$floor} {
                set cells_i [list "at the gmin floor" - -]
            } else {
                set cells_i [list [diodes::g4 $i0] [diodes::g4 [expr {$i0 / $p}]] \
                    [diodes::g4 [expr {$i0 / $a}]]]
            }
            row $name [diodes::f3 $a] [diodes::f3 $p] $n {*}$cells_i $run
        }
        foreach {term unit col words} $diodes::terms {
            lassign [dict get $derived $term] yes share where why
            if {$yes eq "yes"} { set why "[diodes::g4 [lindex $coeffs $col]] $unit" }
            row "fit [string totitle $term] ($words)" "" "" "" $why "" "" "section 4"
        }
        lappend t ""
    }
}

# Section 6
lappend t "## 6 Hand calculation" ""
para "A hand figure from the model cards of [show $diode_lib], read at run time, stands beside one\
    simulated figure of each diode; a pair more than a factor $diodes::hand_factor apart stops the\
    study. Vt = kT/q with k/q = $diodes::k_over_q V/K. The table gives the cards' parameters used,\
    their defaults where a card gives none."
set keys {is "" n 1 xti 3 eg 1.11 tnom 27 ibv - bv - nbv 1 tcv 0}
row card of "is (A)" n xti "eg (eV)" "tnom (C)" "ibv (A)" "bv (V)" nbv "tcv (V/K)"
row --- --- ---: ---: ---: ---: ---: ---: ---: ---: ---:
foreach k $diodes::kinds {
    foreach el $elements($k) {
        set model [lindex $el 0]
        set values {}
        foreach {key def} $keys {
            if {$def ne "-"} {
                lappend values [diodes::card_value $cards $model $key $def]
            } elseif {[dict exists $cards $model $key]} {
                lappend values [dict get $cards $model $key]
            } else {
                lappend values -
            }
        }
        row $model $k {*}$values
    }
}
lappend t ""
para "dantenna, one device at $first ($hand_vdd V, $hand_temp C): the breakdown tail of\
    $tail_model, ibv x exp(-(bv(T) - V) / (nbv x Vt)) with bv(T) = bv - tcv x (T - tnom), against\
    the 1 um2 probe's current at zero gmin. Left out: the saturation currents of\
    [join [lmap el $elements(dantenna) {lindex $el 0}] {, }] ([diodes::g4 $left_n] pA together for\
    that device), the tails of the other cards, and ngspice's small correction of the breakdown\
    knee."
para "dpantenna, the 100 um2 probe at $hot ([corners::get $hot vdd] V, $hot_temp C), the corner\
    where its current is largest: the saturation current of each card at temperature as ngspice\
    scales it, is(T) = is x exp((T/tnom - 1) x eg / (n x Vt)) x (T/tnom)^(xti/n) with T and tnom\
    in K, times the device's area ([diodes::f3 $a_p] um2), perimeter ([diodes::f3 $p_p] um) and\
    corner count. Left out: the cards' recombination current isr, of which the simulated figure\
    shows no share (the hand figure agrees without it), the breakdown tails, and the factor 1 + (3\
    n Vt / (e V))^3 of ngspice's reverse region, [diodes::g4 [expr {100 * $reverse_factor}]]% for\
    $area_card."
para "The table gives both hand figures beside the simulated ones."
row diode figure corner "hand (pA)" "simulated (pA)" difference run
row --- --- --- ---: ---: ---: ---
row dantenna "one device" $first [diodes::g4 $hand_n] [diodes::g4 $sim_n] [diodes::pct $hand_d_n] $run_n
row dpantenna "100 um2 probe" $hot [diodes::g4 $hand_p] [diodes::g4 $sim_p] [diodes::pct $hand_d_p] \
    $run_p
lappend t ""
para "The table gives the dpantenna figure's parts at $hot."
row card "scales with" factor "is(T) a unit (pA)" "part (pA)"
row --- --- ---: ---: ---:
foreach part $hand_parts {
    lassign $part model scale factor js
    set with [expr {[string is double -strict $scale] ? "corners" : $scale}]
    row $model $with [diodes::f3 $factor] [diodes::g4 $js] [diodes::g4 [expr {$js * $factor}]]
}
lappend t ""

# Section 7
lappend t "## 7 Sources" ""
para "The table names every source file of the runs above by its path and the sha256 of its\
    content."
row file sha256
row --- ---
set sources [list [file join $repo study diodes.tcl] [file join $repo study files.tcl] \
    [file join $repo char corners.tcl] [file join $repo char netlist.tcl] \
    [file join $repo char spice.tcl] $limits]
foreach cell $cells { lappend sources [lindex $struct($cell) 1] }
lappend sources $diode_lib $dio_lib $mos_lib $spiceinit
foreach path $sources {
    row [show $path] [sha2::sha256 -hex -filename $path]
}

# --- Results ---------------------------------------------------------------
# Write all, then move all
write_results $outdir [list diodes.csv [join $csv \n] diodes-fit.csv [join $fcsv \n] \
    diode-table.md [join $t \n]]
puts "study/diodes.tcl: [llength $structures] structures x [llength $corner_names] corners ->\
    [join [lmap name $results {file join [from_repo $outdir] $name}] {, }]"
