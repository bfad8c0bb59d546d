# ==========================================================================
# netlist.tcl   Reader of SPICE subcircuits
# ==========================================================================
# Raise every fault as a Tcl error whose message names the file.
namespace eval netlist {}

# Lines of a netlist, continuations joined
proc netlist::lines {path} {
    if {[catch {open $path r} f]} { error "$path: can't read" }
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    return [split $text \n]
}

# Names of every .subckt, in file order
proc netlist::names {lines} {
    set names {}
    foreach line $lines {
        set tok [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $tok 0]] eq ".subckt"} { lappend names [lindex $tok 1] }
    }
    return $names
}

# Ports of .subckt NAME, and its lines from .subckt to .ends
proc netlist::subckt {lines name path} {
    set ports {}
    set body {}
    set inside 0
    foreach line $lines {
        set tok [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $tok 0]]
        if {$key eq ".subckt" && [lindex $tok 1] eq $name} {
            if {$body ne {}} { error "$path: more than one .subckt $name" }
            set ports [lrange $tok 2 end]
            if {$ports eq {}} { error "$path: .subckt $name has no port" }
            set inside 1
        }
        if {$inside} { lappend body $line }
        if {$inside && $key eq ".ends"} { set inside 0 }
    }
    if {$body eq {}} { error "$path: no .subckt $name" }
    if {$inside} { error "$path: .subckt $name has no .ends" }
    return [list $ports $body]
}

# Lines with every M line made an X line: the kit's MOS models are subcircuits, so its
# CDL's transistors must call them.
proc netlist::m_to_x {lines} {
    return [lmap line $lines {
        if {[regexp -nocase {^\s*m} $line]} { string cat X [string trimleft $line] } else { set line }
    }]
}
