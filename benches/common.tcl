# ==========================================================================
# common.tcl   Inputs and stop of the command benches
# ==========================================================================
set bench_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $bench_root char netlist.tcl]
source [file join $bench_root char spice.tcl]

# Stop with one line that names the bench
proc fail {msg} {
    puts stderr "benches/[file tail $::argv0]: $msg"
    exit 1
}

# --- Inputs ----------------------------------------------------------------
# Folders and files that signoff gives a command bench, into the globals rundir, header,
# netlist and spiceinit; where names the cell and corner in every message
proc bench_inputs {cell} {
    global env where rundir header netlist spiceinit
    foreach var {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists env($var)] || $env($var) eq ""} { fail "$var is not set" }
    }
    set where "$cell $env(SIGNOFF_CORNER)"
    set rundir [file normalize $env(SIGNOFF_DIR)]
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
}
