# ==========================================================================
# ant_2f.tcl   Antenna diodes, two fingers each
# ==========================================================================
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. antenna.tcl]
antenna_cell ant_2f 3 2
quit -noprompt
