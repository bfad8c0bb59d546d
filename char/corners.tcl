# ==========================================================================
# corners.tcl   Operating conditions of every ngspice run
# ==========================================================================
# Take every corner from the locked specification, signoff/isotap.limits.toml, and retype
# none here: the characteriser (char/), the leakage study (study/) and the benches read
# them.

namespace eval corners {
    variable c
    array set c {}
    variable names {}
    # Hold BIAS, the shared CML tail-bias rail, at half the supply in every run: a stated
    # bench parameter, the same as signoff's [library] bias key.
    variable bias_frac 0.5
}

# --- Limits file -----------------------------------------------------------
# Corner names, in file order
proc corners::read {path} {
    variable c
    variable names
    array unset c
    set names {}
    # Read the file
    if {[catch {open $path r} f]} { error "corners: can't read $path: $f" }
    set text [::read $f]
    close $f
    # Corner tables, line by line
    set cur ""
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {$line eq {[[corner]]}} {
            set cur [llength $names]
            lappend names ""
            continue
        }
        if {[string match {[*} $line]} { set cur ""; continue }
        if {$cur eq ""} continue
        # Fail on any other line inside a [[corner]] table, never skip it.
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key val]} {
            error "corners: $path:$n: can't read \"$line\""
        }
        # String, list or number
        if {[regexp {^"([^"]*)"$} $val -> s]} {
            set val $s
        } elseif {[regexp {^\[(.*)\]$} $val -> items]} {
            set val {}
            foreach it [split $items ,] {
                set it [string trim $it]
                if {$it eq ""} continue
                if {![regexp {^"([^"]*)"$} $it -> s]} { error "corners: $path:$n: list item $it" }
                lappend val $s
            }
        } elseif {![string is double -strict $val]} {
            error "corners: $path:$n: value $val"
        }
        set c($cur,$key) $val
        if {$key eq "name"} { lset names $cur $val }
    }
    # Required keys, then by name
    set out {}
    for {set i 0} {$i < [llength $names]} {incr i} {
        foreach key {name process vdd temp lib} {
            if {![info exists c($i,$key)]} { error "corners: $path: corner [expr {$i + 1}] has no $key" }
        }
        set nm $c($i,name)
        foreach key [array names c "$i,*"] {
            set c($nm,[lindex [split $key ,] 1]) $c($key)
        }
        lappend out $nm
    }
    if {$out eq {}} { error "corners: $path: no \[\[corner\]\]" }
    set names $out
    return $out
}

# --- Corner keys -----------------------------------------------------------
# One key of a corner
proc corners::get {name key} {
    variable c
    if {![info exists c($name,$key)]} { error "corners: no corner $name or no key $key" }
    return $c($name,$key)
}

# cornerMOSlv.lib section, e.g. mos_tt
proc corners::model_lib {name} {
    set p [get $name process]
    if {$p ni {tt ss ff sf fs}} { error "corners: corner $name: process $p not in cornerMOSlv.lib" }
    return "mos_$p"
}

# cornerDIO.lib section, e.g. dio_tt: the junction diodes' models
proc corners::diode_lib {name} {
    set p [get $name process]
    if {$p ni {tt ss ff}} { error "corners: corner $name: process $p not in cornerDIO.lib" }
    return "dio_$p"
}

# BIAS voltage
proc corners::bias_v {name} {
    variable bias_frac
    return [expr {$bias_frac * [get $name vdd]}]
}
