# ==========================================================================
# isotap.tcl   Row template: every template number
# ==========================================================================
# Lengths in um; y from the VSS rail centre of an unflipped row. Type no key's value
# anywhere else: every script reads it from here.

# --- Rows and routing grid -------------------------------------------------
set tpl(track)          0.42   ;# Metal1 pitch, kit tech LEF
set tpl(tracks_per_row) 12
set tpl(row_h)          5.04
set tpl(site_name)      isotap_site
set tpl(site_w)         0.48
set tpl(m1_offset)      0.21   ;# rails sit between tracks
set tpl(m2_pitch)       0.48   ;# Metal2 pitch, kit tech LEF
set tpl(m2_offset)      0.24   ;# vertical tracks, site centres

# --- Supply rails ----------------------------------------------------------
# Metal1, centred on row edges
set tpl(rail_w)         0.48

# --- Bias line -------------------------------------------------------------
# Metal2 across every row cell, next to VSS (rows flip in pairs)
set tpl(bias_w)         0.30
set tpl(bias_y)         0.84   ;# centre

# --- Wells and implants ----------------------------------------------------
# Fixed bands in every cell
set tpl(nwell_y0)       2.52   ;# NWell bottom edge
set tpl(nwell_y1)       5.43   ;# NWell top, encloses tie (NW.e)
set tpl(nwell_x_ext)    0.24   ;# encloses ties at sides (NW.e)
set tpl(psd_vss_y0)    -0.18   ;# pSD over the VSS tie
set tpl(psd_vss_y1)     0.18
set tpl(psd_p_y0)       2.52   ;# pSD over the PMOS
set tpl(psd_p_y1)       4.86   ;# short of NWell tie (pSD.d1)

# --- Ties and devices ------------------------------------------------------
# Tie Activ (tap, biasend)
set tpl(ptie_y0)       -0.15
set tpl(ptie_y1)        0.15
set tpl(ntie_y0)        4.89
set tpl(ntie_y1)        5.19

# Transistor Activ bands, inclusive. Stop a gate short of each band's outer end, pSD.i
# from the PMOS band's pSD edge and pSD.j from the VSS band's: the ends hold for source and
# drain Activ only.
set tpl(nmos_y0)        0.36
set tpl(nmos_y1)        2.21
set tpl(pmos_y0)        2.83
set tpl(pmos_y1)        4.68

# --- Signal pins -----------------------------------------------------------
# Keep each pin's Metal1 over a track at or above this one: there a Via1's Metal2 pad
# clears the bias line by Mn.b, and the Metal2 tracks are blocked where the bias line
# crosses them.
set tpl(pin_track_min)  1.47

# --- Taps ------------------------------------------------------------------
# tapcell puts a tap every 2 x distance in a row and offsets alternate rows by distance.
set tpl(tap_distance)   14.4   ;# tapcell -distance
set tpl(tap_cell)       tap
set tpl(endcap_cell)    biasend
