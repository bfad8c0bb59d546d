# ==========================================================================
# libread.tcl   Reader of Liberty files and their tables
# ==========================================================================
# Raise every fault as a Tcl error whose message names the file. Statements are
# NAME : VALUE ; | NAME ( ARGS ) ; | NAME ( ARGS ) { ... }. Fail on anything else, an
# unclosed group or a stray brace; never skip it.
namespace eval libread {}

# --- Parser ----------------------------------------------------------------
# Tokens, comments dropped
proc libread::tokens {text path} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set toks {}
    set n [string length $text]
    set at 0
    set re {\A\s*("(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|^*']+|[(){};:,])}
    while {$at < $n} {
        if {![regexp -start $at -indices $re $text all tok]} {
            if {[string trim [string range $text $at end]] eq ""} break
            error "$path: can't read at \"[string range $text $at [expr {$at + 30}]]\""
        }
        lappend toks [string range $text {*}$tok]
        set at [expr {[lindex $all 1] + 1}]
    }
    return $toks
}

# Statements and next token index
proc libread::parse {toks i path {depth 0}} {
    set out {}
    set n [llength $toks]
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "\}"} {
            if {$depth == 0} { error "$path: a \} closes no group" }
            return [list $out [expr {$i + 1}]]
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $t]} { error "$path: statement starts with \"$t\"" }
        set nx [lindex $toks [expr {$i + 1}]]
        if {$nx eq ":"} {
            set j [expr {$i + 2}]
            set val {}
            while {$j < $n && [lindex $toks $j] ni {; \{ \}}} { lappend val [lindex $toks $j]; incr j }
            if {[lindex $toks $j] ne ";" || $val eq {}} { error "$path: attribute $t: no value or no ;" }
            lappend out [list attr $t [join $val " "]]
            set i [expr {$j + 1}]
        } elseif {$nx eq "("} {
            set j [expr {$i + 2}]
            set args {}
            while {$j < $n && [lindex $toks $j] ne ")"} {
                set a [lindex $toks $j]
                if {$a in {( \{ \} ;}} { error "$path: $t (...): \"$a\" in its arguments" }
                if {$a ne ","} { lappend args $a }
                incr j
            }
            if {$j >= $n} { error "$path: $t (: no )" }
            set k [lindex $toks [expr {$j + 1}]]
            if {$k eq ";"} {
                lappend out [list attr $t $args]
                set i [expr {$j + 2}]
            } elseif {$k eq "\{"} {
                lassign [parse $toks [expr {$j + 2}] $path [expr {$depth + 1}]] body i
                lappend out [list group $t $args $body]
            } else {
                error "$path: $t (...) followed by \"$k\""
            }
        } else {
            error "$path: $t followed by \"$nx\""
        }
    }
    if {$depth > 0} { error "$path: end of file inside a group (a \} missing)" }
    return [list $out $i]
}

# Statements of a file
proc libread::read {path} {
    if {[catch {open $path r} f]} { error "Liberty $path: can't read" }
    set text [::read $f]
    close $f
    return [lindex [parse [tokens $text $path] 0 $path] 0]
}

# --- Statements ------------------------------------------------------------
proc libread::unquote {s} { return [string trim $s "\""] }

# Groups NAME of a body
proc libread::groups {body name {arg *}} {
    return [lmap s $body {
        if {[lindex $s 0] ne "group" || [lindex $s 1] ne $name} continue
        if {![string match $arg [unquote [lindex $s 2 0]]]} continue
        set s
    }]
}

# Attribute NAME of a body
proc libread::attr {body name path} {
    foreach s $body {
        if {[lindex $s 0] eq "attr" && [lindex $s 1] eq $name} { return [lindex $s 2] }
    }
    error "$path: no $name"
}

# Numbers of a quoted list
proc libread::numbers {s path what} {
    return [lmap x [split [unquote $s] ,] {
        set x [string trim $x]
        if {![string is double -strict $x]} { error "$path: $what: \"$x\" is no number" }
        set x
    }]
}

# Body of the one group
proc libread::one {body name arg where} {
    set g [groups $body $name $arg]
    if {[llength $g] != 1} { error "$where: [llength $g] $name ($arg) groups" }
    return [lindex $g 0 3]
}

# --- Tables ----------------------------------------------------------------
# Indices and rows of table NAME in an arc's body: {INDEX_1 INDEX_2 ROWS}
proc libread::table {body name path cell where} {
    set tb [one $body $name * $where]
    set i1 [numbers [lindex [attr $tb index_1 $path] 0] $path "$cell $name index_1"]
    set i2 [numbers [lindex [attr $tb index_2 $path] 0] $path "$cell $name index_2"]
    # Rows of values
    set rows [attr $tb values $path]
    if {[llength $rows] != [llength $i1]} { error "$path: $cell $name: [llength $rows] rows" }
    set vals {}
    foreach r $rows {
        set v [numbers $r $path "$cell $name values"]
        if {[llength $v] != [llength $i2]} { error "$path: $cell $name: a row of [llength $v]" }
        lappend vals $v
    }
    return [list $i1 $i2 $vals]
}

# Value of table NAME in an arc's body at an input slew and output load, its axes taken
# from its lu_table_template
proc libread::lookup {lib body name path cell slew load} {
    set tab [table $body $name $path $cell "$path: $cell"]
    set template [unquote [lindex [groups $body $name] 0 2 0]]
    set found [groups $lib lu_table_template $template]
    if {[llength $found] != 1} {
        error "$path: $cell $name: [llength $found] lu_table_template ($template) groups"
    }
    set tbody [lindex $found 0 3]
    set axes [list [attr $tbody variable_1 $path] [attr $tbody variable_2 $path]]
    switch -- $axes {
        {input_net_transition total_output_net_capacitance} {
            set value [interp $tab $slew $load]
        }
        {total_output_net_capacitance input_net_transition} {
            set value [interp $tab $load $slew]
        }
        default { error "$path: $cell $name: template $template has axes $axes" }
    }
    return $value
}

# Timing arcs of a cell's body, combinational only: {{FROM TO SENSE BODY} ...}
proc libread::arcs {body path cell} {
    set out {}
    foreach pin [groups $body pin] {
        set to [unquote [lindex $pin 2 0]]
        if {[llength [lindex $pin 2]] != 1} {
            error "$path: $cell: pin ([lindex $pin 2]) names more than one pin"
        }
        foreach t [groups [lindex $pin 3] timing] {
            set tb [lindex $t 3]
            set from [unquote [attr $tb related_pin $path]]
            if {[llength $from] != 1} { error "$path: $cell $to: related_pin \"$from\" is not one pin" }
            # No timing_type: combinational, Liberty's default
            set type combinational
            foreach s $tb {
                if {[lindex $s 0] eq "attr" && [lindex $s 1] eq "timing_type"} { set type [lindex $s 2] }
            }
            if {$type ne "combinational"} {
                error "$path: $cell $from->$to: timing_type $type, not combinational"
            }
            lappend out [list $from $to [attr $tb timing_sense $path] $tb]
        }
    }
    return $out
}

# --- Bilinear interpolation ------------------------------------------------
# Interpolate linearly in each index, as OpenSTA's table lookup does; outside the grid,
# extend the end segment.

# Segment holding x
proc libread::segment {xs x} {
    for {set i 0} {$i < [llength $xs] - 2} {incr i} {
        if {$x <= [lindex $xs $i+1]} break
    }
    return $i
}

# Table value at x1, x2
proc libread::interp {tab x1 x2} {
    lassign $tab i1 i2 vals
    set i [segment $i1 $x1]
    set j [segment $i2 $x2]
    set u [expr {($x1 - [lindex $i1 $i]) / double([lindex $i1 $i+1] - [lindex $i1 $i])}]
    set v [expr {($x2 - [lindex $i2 $j]) / double([lindex $i2 $j+1] - [lindex $i2 $j])}]
    return [expr {(1 - $u) * (1 - $v) * [lindex $vals $i $j] + (1 - $u) * $v * [lindex $vals $i $j+1]
                  + $u * (1 - $v) * [lindex $vals $i+1 $j] + $u * $v * [lindex $vals $i+1 $j+1]}]
}
