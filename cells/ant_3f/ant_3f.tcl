# ==========================================================================
# ant_3f.tcl   Antenna diodes, three fingers each
# ==========================================================================
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. antenna.tcl]
antenna_cell ant_3f 4 3
quit -noprompt
