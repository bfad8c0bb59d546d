# ==========================================================================
# files.tcl   Paths and command line of the study scripts
# ==========================================================================
# The sourcing script sets repo and defines fail.

# --- Paths -----------------------------------------------------------------
# Path from the repository root
proc from_repo {path} {
    global repo
    set path [file normalize $path]
    if {[string first $repo/ $path] == 0} { return [string range $path [string length $repo/] end] }
    return $path
}

# Path as the document names it: under the kit root, from \$PDK_ROOT
proc show {path} {
    global env
    set path [file normalize $path]
    set kitroot [file normalize $env(PDK_ROOT)]
    if {[string first $kitroot/ $path] == 0} {
        return "\$PDK_ROOT/[string range $path [string length $kitroot/] end]"
    }
    return [from_repo $path]
}

# Text of a file
proc slurp {path what} {
    if {[catch {open $path r} f]} { fail "$what $path: can't read" }
    set text [read $f]
    close $f
    return $text
}

# --- Command line ----------------------------------------------------------
# Read -OPTION VALUE pairs, each into the caller's variable that OPTIONS names for it, then
# OUTDIR CELL ...; set the caller's outdir, cells and command, the run as a document prints
# it. Without OUTDIR and a cell, print USAGE and exit 1.
proc study_command_line {script usage options} {
    global argv
    upvar 1 outdir outdir cells cells command command
    set command [list tclsh $script]
    set args $argv
    while {[llength $args] && [string match -* [lindex $args 0]]} {
        set opt [lindex $args 0]
        if {[llength $args] < 2} { fail "option $opt needs a value" }
        if {![dict exists $options $opt]} { fail "unknown option $opt" }
        upvar 1 [dict get $options $opt] var
        set var [lindex $args 1]
        set args [lrange $args 2 end]
        lappend command $opt [from_repo $var]
    }
    if {[llength $args] < 2} {
        puts stderr $usage
        exit 1
    }
    set outdir [file normalize [lindex $args 0]]
    set cells [lrange $args 1 end]
    lappend command [from_repo $outdir] {*}$cells
}

# --- Results ---------------------------------------------------------------
# Write every result NAME TEXT into OUTDIR under a temporary name, then move all into place,
# so that a failed write leaves no half of the set
proc write_results {outdir results} {
    foreach {name text} $results {
        set f [open [file join $outdir $name.tmp] w]
        puts $f $text
        close $f
    }
    foreach {name text} $results {
        file rename -force [file join $outdir $name.tmp] [file join $outdir $name]
    }
}
