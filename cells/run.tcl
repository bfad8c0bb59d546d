# ==========================================================================
# run.tcl   Magic batch driver for one layout script
# ==========================================================================

# --- Script to run ---------------------------------------------------------
if {![info exists env(ISOTAP_SCRIPT)] || ![file readable $env(ISOTAP_SCRIPT)]} {
    puts stderr "cells/run.tcl: ISOTAP_SCRIPT names no readable layout script"
    exit 1
}
set script $env(ISOTAP_SCRIPT)
set root   [file normalize [file join [file dirname [info script]] ..]]

# Repository-relative path
proc repository_path {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# --- Source and report -----------------------------------------------------
# Catch every error and print it as one line with exit 1: Magic goes on after a
# Tcl error and exits 0.
if {[catch {source $script} message options]} {
    set name [repository_path $script]
    if {[dict get $options -errorcode] eq "ISOTAP"} {
        # isotap_fail stop, no line
        puts stderr "$name: $message"
    } elseif {[regexp {\(file "([^"]+)" line ([0-9]+)\)} $::errorInfo -> file line]} {
        # Innermost file frame's line
        set where "[repository_path $file]:$line"
        if {[repository_path $file] ne $name} {append message " (sourced by $name)"}
        puts stderr "$where: $message"
    } else {
        # No file frame
        puts stderr "$name: $message"
    }
    exit 1
}
quit -noprompt
