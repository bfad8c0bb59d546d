# ==========================================================================
# spice.tcl   One ngspice batch run and its printed values
# ==========================================================================
# Raise every fault as a Tcl error; the caller puts its own place before the message.
namespace eval spice {}

# --- Deck ------------------------------------------------------------------
# Write the deck's lines into DIR/NAME, closed by @done, the end of the control block and .end
proc spice::write_deck {dir name lines} {
    lappend lines "echo @done" ".endc" ".end"
    set f [open [file join $dir $name] w]
    puts $f [join $lines \n]
    close $f
}

# --- Run -------------------------------------------------------------------
# Run DECK in folder DIR, its output into LOG there; returns the log's text. A run must end
# by echoing @done.
proc spice::run {dir deck log} {
    set log [file join $dir $log]
    set pwd [pwd]
    cd $dir
    set rc [catch {exec env PDK=ihp-sg13g2 ngspice -b $deck </dev/null >$log 2>@1} err]
    cd $pwd
    if {[catch {open $log r} f]} { error "ngspice log $log: can't read" }
    set text [read $f]
    close $f
    # Report the log's own words before a bare exit code: they say why.
    foreach line [split $text \n] {
        set bad {error|aborted|singular|no such vector|not found|can't|cannot|warning}
        if {[regexp -nocase $bad $line]} { error "ngspice: [string trim $line] (see $log)" }
    }
    if {$rc} { error "ngspice failed ([lindex [split $err \n] 0]), see $log" }
    if {[string first "@done" $text] < 0} { error "ngspice stopped early, see $log" }
    return $text
}

# --- Values ----------------------------------------------------------------
# Values printed as r_NAME = NUMBER, as a dict; every name of NAMES must be there. Take a
# finite number only: Tcl's double check takes nan and inf too.
proc spice::values {text names log} {
    set val {}
    foreach line [split $text \n] {
        if {[regexp {^\s*r_(\w+)\s*=\s*(\S+)\s*$} $line -> name v]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} {
                error "ngspice printed $name = $v (see $log)"
            }
            dict set val $name $v
        }
    }
    foreach name $names {
        if {![dict exists $val $name]} { error "ngspice printed no $name (see $log)" }
    }
    return $val
}
