# ==========================================================================
# ant_1f.tcl   Antenna diodes, one finger each
# ==========================================================================
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. antenna.tcl]
antenna_cell ant_1f 3 1
quit -noprompt
