# ==========================================================================
# states.tcl   Cell pins from Verilog, input states
# ==========================================================================

namespace eval states {}

# --- Verilog pins ----------------------------------------------------------
# Fail on a bus, an inout or a second module rather than guess at them: only plain scalar
# declarations are read (input A; input A, B; or in an ANSI port list).
proc states::verilog_pins {path cell} {
    # Read the file
    if {[catch {open $path r} f]} { error "Verilog $path: can't read" }
    set text [read $f]
    close $f
    # Strip comments
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    # One module, the cell's
    set names {}
    foreach {- name} [regexp -all -inline {\mmodule\s+([A-Za-z_][A-Za-z0-9_$]*)} $text] {
        lappend names $name
    }
    if {$names ne [list $cell]} { error "$path: expected one module $cell, found [list $names]" }
    if {[regexp {\minout\M} $text]} { error "$path: inout pin: not a leakage state input" }
    # Declarations in order
    set pins [dict create input {} output {}]
    foreach direction {input output} {
        set other [expr {$direction eq "input" ? "output" : "input"}]
        # Text after each keyword
        foreach {- declaration} [regexp -all -inline "\\m$direction\\M(\[^;)\]*)" $text] {
            regsub "\\m($other|inout)\\M.*\$" $declaration "" declaration
            if {[string first {[} $declaration] >= 0} {
                error "$path: bus $direction ([string trim $declaration]): not supported"
            }
            regsub -all {\m(wire|reg|logic)\M} $declaration " " declaration
            # Each pin name, once
            foreach name [split $declaration ,] {
                set name [string trim $name]
                if {$name eq ""} continue
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
                    error "$path: $direction \"$name\": can't read"
                }
                if {$name in [dict get $pins input] || $name in [dict get $pins output]} {
                    error "$path: pin $name declared twice"
                }
                dict lappend pins $direction $name
            }
        }
    }
    return [list [dict get $pins input] [dict get $pins output]]
}

# --- Input states ----------------------------------------------------------
# Verilog/Liberty order: the first input is the most significant bit, so two inputs give
# !A&!B, !A&B, A&!B, A&B. Each state is {WHEN {PIN BIT ...}}; no input gives one state, "".
proc states::enumerate {inputs} {
    set count [llength $inputs]
    set out {}
    for {set k 0} {$k < (1 << $count)} {incr k} {
        set terms {}
        set bits {}
        # Bits of state k
        for {set i 0} {$i < $count} {incr i} {
            set bit [expr {($k >> ($count - 1 - $i)) & 1}]
            set pin [lindex $inputs $i]
            lappend terms [expr {$bit ? $pin : "!$pin"}]
            lappend bits $pin $bit
        }
        lappend out [list [join $terms &] $bits]
    }
    return $out
}

# --- Side inputs -----------------------------------------------------------
# Side inputs of an arc {FROM TO SENSE ?SIDE?}: SIDE holds every other input once, each at
# the bit that lets FROM switch TO; a one-input cell needs none.
proc states::side {info from to} {
    set inputs [dict get $info inputs]
    set found {}
    foreach arc [dict get $info arcs] {
        if {[lrange $arc 0 1] eq [list $from $to]} { lappend found $arc }
    }
    if {[llength $found] != 1} { error "arc $from->$to: given [llength $found] times" }
    set arc [lindex $found 0]
    set side [expr {[llength $arc] > 3 ? [lindex $arc 3] : {}}]
    if {[llength $arc] > 4 || [catch {dict size $side}]} {
        error "arc $from->$to: \"$arc\" is not {FROM TO SENSE ?{PIN BIT ...}?}"
    }
    # Each other input, once, at 0 or 1
    set want [lsearch -all -inline -not -exact $inputs $from]
    if {[lsort [dict keys $side]] ne [lsort $want] || [llength [dict keys $side]] != [llength $side] / 2} {
        error "arc $from->$to: side inputs [list [dict keys $side]], expected [list $want]"
    }
    dict for {pin bit} $side {
        if {$bit ni {0 1}} { error "arc $from->$to: side input $pin at \"$bit\", not 0 or 1" }
    }
    return $side
}

# Sources of the side inputs, at the rails
proc states::side_sources {side vdd} {
    set lines ""
    dict for {pin bit} $side { append lines "v$pin $pin 0 [expr {$bit ? $vdd : 0}]\n" }
    return $lines
}
