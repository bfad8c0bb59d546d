# ==========================================================================
# grid.tcl   Template keys on the kit's layout grid
# ==========================================================================

# --- Keys drawn as layout edges --------------------------------------------
set template_grid_keys {
    row_h      site_w     rail_w     bias_w     bias_y     nwell_x_ext
    nwell_y0   nwell_y1   psd_vss_y0 psd_vss_y1 psd_p_y0   psd_p_y1
    ptie_y0    ptie_y1    ntie_y0    ntie_y1
}

# --- Kit rules -------------------------------------------------------------
# Read rule values from the kit's rule deck, never retype them; raise every fault as a
# Tcl error whose message names the cause.
proc template_kit_rules {names} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: it names the folder that holds the ihp-sg13g2 kit"
    }
    # Rule deck in the kit
    set rulefile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks \
                      sg13g2_tech_default.json]
    if {![file readable $rulefile]} {
        error "PDK_ROOT=$env(PDK_ROOT) holds no ihp-sg13g2 kit: $rulefile not found"
    }
    # Rules from the JSON
    if {[catch {package require json} err]} {error "tcllib json: $err"}
    if {[catch {
        set fh [open $rulefile r]
        set rules [dict get [json::json2dict [read $fh]] drc_rules]
        close $fh
    } err]} {
        error "$rulefile: $err"
    }
    # Named values
    set out {}
    foreach name $names {
        if {![dict exists $rules $name]} {error "$rulefile: no rule '$name'"}
        dict set out $name [dict get $rules $name]
    }
    return $out
}

# Kit grid
proc template_kit_grid {} {
    return [dict get [template_kit_rules grid] grid]
}

# --- First key off the grid ------------------------------------------------
# Fault message, empty when sound
proc template_grid_fault {grid} {
    global tpl template_grid_keys
    foreach key $template_grid_keys {
        if {![info exists tpl($key)] || ![string is double -strict $tpl($key)]} {
            return "template/isotap.tcl: key $key missing or not a number"
        }
        set steps [expr {$tpl($key) / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            return "template/isotap.tcl: key $key = $tpl($key) is off the kit's $grid um grid"
        }
    }
    return ""
}

# --- Run as a script -------------------------------------------------------
# Silent unless a fault
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {source [file join [file dirname [info script]] isotap.tcl]} err]} {
        puts stderr "template/isotap.tcl: $err"
        exit 1
    }
    if {[catch {template_grid_fault [template_kit_grid]} fault] || $fault ne ""} {
        puts stderr $fault
        exit 1
    }
    exit 0
}
