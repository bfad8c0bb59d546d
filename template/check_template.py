# ==========================================================================
# check_template.py   Row template against the kit's rules and LEF
# ==========================================================================

import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "checks"))
from layout_files import (DEFAULT_KIT, DEFAULT_TEMPLATE, LENGTH_KEYS, KitError,  # noqa: E402
                          TemplateError, kit_root, read_rules, read_template, um)

STDCELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF    = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_SITE    = "CoreSite"   # kit standard-cell site

# Kit deck rule names
RULES = ("grid", "M1_b", "M1_e", "M1_e_w", "Mn_a", "Mn_b", "Act_b", "NW_c", "NW_d", "NW_e",
         "pSD_a", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "LU_a", "LU_b")

# Measure latch-up from the device band's edge farthest from the tie to the tie's nearest edge
LATCHUP = {
    "LU_a": ("pmos_y0", "ntie_y0", "P+ Activ in NWell (pmos band) to an ntie"),
    "LU_b": ("nmos_y1", "ptie_y1", "N+ Activ in PWell (nmos band) to a ptie"),
}

EPS = 1e-9


# --- Kit LEF ----------------------------------------------------------------
def _lef_block(text, opener, name, path):
    """The text between 'OPENER NAME' and 'END NAME' (one block, else the LEF is not simple)."""
    pat = re.compile(rf"^\s*{opener}\s+{re.escape(name)}\b(.*?)^\s*END\s+{re.escape(name)}\b",
                     re.S | re.M | re.I)
    found = pat.findall(text)
    if len(found) != 1:
        raise KitError(f"{path}: expected one {opener} {name} block, found {len(found)}")
    return found[0]


def _lef_value(block, keyword, what, path):
    """The single number of the one KEYWORD statement of a block; anything else fails loudly."""
    # Drop LEF comments
    text = re.sub(r"#[^\n]*", "", block)
    # Split statements at ';' only: a SPACINGTABLE with its WIDTH rows is one statement
    found = [st.split()[1:] for st in text.split(";") if st.split()[:1] == [keyword]]
    if len(found) != 1:
        raise KitError(f"{path}: {what}: expected one {keyword} statement, found {len(found)}")
    try:
        if len(found[0]) != 1:
            raise ValueError
        return float(found[0][0])
    except ValueError:
        got = " ".join(found[0])
        raise KitError(f"{path}: {what}: {keyword} {got!r} is not one number") from None


def _read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            return fh.read()
    except OSError as err:
        raise KitError(f"{path}: cannot read: {err}") from None


def read_kit(kit=DEFAULT_KIT):
    """Kit numbers from the LEF files: row height, pitches, wire width, via pad, units."""
    root = kit_root(kit)
    cell_lef = os.path.join(root, STDCELL_LEF)
    tech_lef = os.path.join(root, TECH_LEF)
    cell_text = _read_text(cell_lef)
    tech_text = _read_text(tech_lef)

    # Site size
    site = _lef_block(cell_text, "SITE", KIT_SITE, cell_lef)
    size = re.findall(r"^\s*SIZE\s+([^;]*);", site, re.M)
    m = re.fullmatch(r"\s*([0-9.]+)\s+BY\s+([0-9.]+)\s*", size[0]) if len(size) == 1 else None
    if m is None:
        raise KitError(f"{cell_lef}: SITE {KIT_SITE}: expected one simple 'SIZE w BY h'")
    kit = {"coresite_w": float(m.group(1)), "coresite_h": float(m.group(2))}

    # Database units
    units = re.findall(r"^\s*DATABASE\s+MICRONS\s+([0-9]+)\s*;", tech_text, re.M)
    if len(units) != 1:
        raise KitError(f"{tech_lef}: expected one UNITS DATABASE MICRONS statement")
    kit["dbu"] = int(units[0])

    # Metal1 and Metal2 pitch, width
    for layer in ("Metal1", "Metal2"):
        block = _lef_block(tech_text, "LAYER", layer, tech_lef)
        kit[layer + "_pitch"] = _lef_value(block, "PITCH", f"LAYER {layer}", tech_lef)
        kit[layer + "_width"] = _lef_value(block, "WIDTH", f"LAYER {layer}", tech_lef)

    # Read the Metal2 pad of the kit's default single-cut Via1: a pin's via lands on it.
    via = _lef_block(tech_text, "VIA", "Via1_XX", tech_lef)
    m = re.search(r"LAYER\s+Metal2\s*;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", via)
    try:
        y0, y1 = float(m.group(2)), float(m.group(4))
    except (AttributeError, ValueError):
        raise KitError(f"{tech_lef}: VIA Via1_XX: no simple Metal2 RECT") from None
    if abs(y0 + y1) > EPS or y1 <= 0:
        raise KitError(f"{tech_lef}: VIA Via1_XX: Metal2 RECT not centred on the cut")
    kit["via1_m2_half_h"] = y1
    return kit


# --- Helpers ----------------------------------------------------------------
def metal1_tracks(t):
    """The row's Metal1 track centres: m1_offset + k x track, below the row's top."""
    out, k = [], 0
    while t["m1_offset"] + k * t["track"] < t["row_h"] - EPS:
        out.append(t["m1_offset"] + k * t["track"])
        k += 1
    return out


def _on_grid(value, step):
    n = value / step
    return abs(n - round(n)) < 1e-6


# Bound the reach along the row by tap_distance: tapcell -distance tap_distance puts a tap every
# 2 x tap_distance or closer in each row (its pitch is whole tap widths) and biasend at both row
# ends, each with ties under both rails, so no point of a row lies more than tap_distance along
# it from a tie of its own row. Leave out the neighbouring rows' taps: they only bring ties nearer.
def latchup_reach(t, rule):
    """(farthest distance from a tie, distance across the row) of the rule's device band."""
    band, tie, _ = LATCHUP[rule]
    across = abs(t[tie] - t[band])
    return math.hypot(t["tap_distance"], across), across


# --- Checks -----------------------------------------------------------------
def check(template, rules, kit=None):
    """Failure lines of every template rule, each tagged with its rule or source."""
    kit = kit or read_kit()
    t, r, grid, fails = template, rules, rules["grid"], []

    def need(ok, tag, message):
        if not ok:
            fails.append(f"[{tag}] {message}")

    # Check sizes first: everything below divides by them or steps with them.
    for key in ("track", "row_h", "site_w", "m2_pitch", "rail_w", "bias_w", "tap_distance"):
        need(t[key] > 0, "positive", f"{key} = {um(t[key])} must be > 0")
    need(t["tracks_per_row"] > 0, "positive", "tracks_per_row must be > 0")
    if fails:
        return fails

    # a. Row height
    n = t["tracks_per_row"]
    need(abs(n - round(n)) < EPS, "tracks_per_row",
         f"a: tracks_per_row = {um(n)} is not an integer")
    need(abs(t["row_h"] - n * t["track"]) < EPS, "row_h",
         f"a: row_h = {um(t['row_h'])} != tracks_per_row x track = {um(n * t['track'])}")
    need(t["row_h"] > kit["coresite_h"] + EPS, "CoreSite",
         f"a: row_h = {um(t['row_h'])} must exceed the kit row height "
         f"{um(kit['coresite_h'])} (SITE {KIT_SITE} SIZE, {STDCELL_LEF})")

    # b. Routing grid
    for key in ("site_w", "m2_pitch"):
        need(abs(t[key] - kit["Metal2_pitch"]) < EPS, "Metal2 PITCH",
             f"b: {key} = {um(t[key])} != Metal2 PITCH {um(kit['Metal2_pitch'])} ({TECH_LEF})")
    need(abs(t["track"] - kit["Metal1_pitch"]) < EPS, "Metal1 PITCH",
         f"b: track = {um(t['track'])} != Metal1 PITCH {um(kit['Metal1_pitch'])} ({TECH_LEF})")
    need(abs(t["m2_offset"] - t["site_w"] / 2) < EPS, "m2_offset",
         f"b: m2_offset = {um(t['m2_offset'])} != site_w / 2 = {um(t['site_w'] / 2)} "
         "(vertical Metal2 tracks at site centres, so mirrored cells share them)")

    # c. Kit grid
    for key in LENGTH_KEYS:
        need(_on_grid(t[key], grid), "grid",
             f"c: {key} = {t[key]!r} is off the {um(grid)} um grid (grid)")

    # d. Metal1 tracks and rails
    half = kit["Metal1_width"] / 2
    rh = t["rail_w"] / 2
    srule = "M1_e" if t["rail_w"] > r["M1_e_w"] + EPS else "M1_b"
    space = r[srule]
    need(-EPS <= t["m1_offset"] < t["track"] - EPS, "m1_offset",
         f"d: m1_offset = {um(t['m1_offset'])} must be in [0, track)")
    k2 = 2 * t["m1_offset"] / t["track"]
    need(abs(k2 - round(k2)) < 1e-6, "flip",
         f"d: 2 x m1_offset = {um(2 * t['m1_offset'])} is not a whole number of tracks, so a "
         "flipped row's Metal1 tracks miss the grid (rows flip in pairs)")
    # Count a track whose wire touches a rail as the rail's: its pin blocks the track. The first
    # track wholly clear of each rail is the first signal track; it must clear the rail by the
    # wide-line spacing (M1.e).
    tracks = metal1_tracks(t)
    vss_top = rh
    vdd_bot = t["row_h"] - rh
    free = [y for y in tracks if y - half > vss_top + EPS and y + half < vdd_bot - EPS]
    need(bool(free), srule, "d: no Metal1 track of the row is free of the rails")
    if free:
        for name, y, gap in (("VSS", free[0], free[0] - half - vss_top),
                             ("VDD", free[-1], vdd_bot - (free[-1] + half))):
            need(gap >= space - EPS, srule,
                 f"d: first signal Metal1 track {um(y)} is {um(gap)} um from the {name} "
                 f"rail edge, < {srule} = {um(space)}")

    # e. Bias line
    b_lo = t["bias_y"] - t["bias_w"] / 2
    b_hi = t["bias_y"] + t["bias_w"] / 2
    need(b_lo > EPS and b_hi < t["row_h"] - EPS, "bias",
         f"e: bias line {um(b_lo)}..{um(b_hi)} is not wholly inside the row "
         f"(0..{um(t['row_h'])})")
    need(t["bias_w"] >= r["Mn_a"] - EPS, "Mn_a",
         f"e: bias_w = {um(t['bias_w'])} < Mn_a = {um(r['Mn_a'])}")

    # f. Lowest pin track
    p = t["pin_track_min"]
    kp = (p - t["m1_offset"]) / t["track"]
    on_track = abs(kp - round(kp)) < 1e-6 and -EPS <= p < t["row_h"] - EPS
    need(on_track, "pin track",
         f"f: pin_track_min = {um(p)} is not a Metal1 track of the row (m1_offset + k x track)")
    vh = kit["via1_m2_half_h"]
    gap = (p - vh) - b_hi
    need(gap >= r["Mn_b"] - EPS, "Mn_b",
         f"f: Via1 Metal2 pad on pin_track_min {um(p)} is {um(gap)} um above the bias line, "
         f"< Mn_b = {um(r['Mn_b'])} (pad half-height {um(vh)}, Via1_XX)")
    below = p - t["track"]
    if on_track and below >= t["m1_offset"] - EPS:
        gap_b = (below - vh) - b_hi
        need(gap_b < r["Mn_b"] - EPS, "Mn_b",
             f"f: the track below pin_track_min ({um(below)}) already clears the bias line by "
             f"{um(gap_b)} >= Mn_b = {um(r['Mn_b'])}: pin_track_min is not the lowest "
             "pin track")

    # g. Well and implant bands
    def at_least(value, rule, what):
        need(value >= r[rule] - EPS, rule, f"g: {what} = {um(value)} < {rule} = {um(r[rule])}")

    at_least(t["nwell_y1"] - t["ntie_y1"], "NW_e", "NWell enclosure of ntie (nwell_y1 - ntie_y1)")
    at_least(t["ntie_y0"] - t["nwell_y0"], "NW_e", "NWell enclosure of ntie (ntie_y0 - nwell_y0)")
    # Check the overhang past a cell's side: ties run across the tap's whole width, so at a
    # row's end only this overhang encloses them.
    at_least(t["nwell_x_ext"], "NW_e",
             "NWell past a cell side, enclosing a tie at the side (nwell_x_ext)")
    need(t["psd_p_y1"] <= t["ntie_y0"] - r["pSD_d1"] + EPS, "pSD_d1",
         f"g: psd_p_y1 = {um(t['psd_p_y1'])} > ntie_y0 - pSD_d1 = "
         f"{um(t['ntie_y0'] - r['pSD_d1'])}")
    at_least(t["pmos_y0"] - t["nwell_y0"], "NW_c", "NWell enclosure of pmos (pmos_y0 - nwell_y0)")
    at_least(t["pmos_y0"] - t["psd_p_y0"], "pSD_c", "pSD enclosure of pmos (pmos_y0 - psd_p_y0)")
    at_least(t["psd_p_y1"] - t["pmos_y1"], "pSD_c", "pSD enclosure of pmos (psd_p_y1 - pmos_y1)")
    at_least(t["ntie_y0"] - t["pmos_y1"], "Act_b", "Activ space pmos to ntie (ntie_y0 - pmos_y1)")
    at_least(t["nwell_y0"] - t["nmos_y1"], "NW_d", "NWell space to nmos (nwell_y0 - nmos_y1)")
    at_least(t["psd_p_y0"] - t["nmos_y1"], "pSD_d", "pSD space to nmos (psd_p_y0 - nmos_y1)")
    at_least(t["nmos_y0"] - t["psd_vss_y1"], "pSD_d", "pSD space to nmos (nmos_y0 - psd_vss_y1)")
    at_least(t["nmos_y0"] - t["ptie_y1"], "Act_b", "Activ space ptie to nmos (nmos_y0 - ptie_y1)")
    at_least(t["psd_vss_y1"] - t["ptie_y1"], "pSD_c1",
             "pSD enclosure of ptie (psd_vss_y1 - ptie_y1)")
    at_least(t["ptie_y0"] - t["psd_vss_y0"], "pSD_c1",
             "pSD enclosure of ptie (ptie_y0 - psd_vss_y0)")
    at_least(t["psd_vss_y1"] - t["psd_vss_y0"], "pSD_a", "pSD band width (psd_vss)")
    at_least(t["psd_p_y1"] - t["psd_p_y0"], "pSD_a", "pSD band width (psd_p)")
    for a, b in (("nmos_y0", "nmos_y1"), ("pmos_y0", "pmos_y1"), ("ptie_y0", "ptie_y1"),
                 ("ntie_y0", "ntie_y1"), ("nwell_y0", "nwell_y1")):
        need(t[b] > t[a] + EPS, "order", f"g: {b} = {um(t[b])} must be above {a} = {um(t[a])}")
    need(abs(t["psd_vss_y0"] + t["psd_vss_y1"]) < EPS, "shared",
         f"g: psd_vss band {um(t['psd_vss_y0'])}..{um(t['psd_vss_y1'])} not symmetric about "
         "VSS (0), which the flipped row below shares")
    need(abs(t["ptie_y0"] + t["ptie_y1"]) < EPS, "shared",
         f"g: ptie {um(t['ptie_y0'])}..{um(t['ptie_y1'])} not symmetric about VSS (0)")
    need(abs(t["ntie_y0"] + t["ntie_y1"] - 2 * t["row_h"]) < EPS, "shared",
         f"g: ntie {um(t['ntie_y0'])}..{um(t['ntie_y1'])} not symmetric about VDD "
         f"({um(t['row_h'])}), which the flipped row above shares")
    need(t["nwell_y1"] >= t["row_h"] - EPS, "shared",
         f"g: nwell_y1 = {um(t['nwell_y1'])} below row_h {um(t['row_h'])}: the NWell must "
         "reach the flipped row above to merge with it")

    # Site and cell names
    need(bool(t["site_name"]) and t["site_name"] != KIT_SITE, "names",
         f"site_name {t['site_name']!r} must be set and differ from the kit's {KIT_SITE}")
    need(bool(t["tap_cell"]) and bool(t["endcap_cell"]) and t["tap_cell"] != t["endcap_cell"],
         "names", f"tap_cell {t['tap_cell']!r} and endcap_cell {t['endcap_cell']!r} must be "
         "two different cells")

    # h. Latch-up along the row
    need(2 * t["tap_distance"] >= t["site_w"] - EPS, "tapcell",
         f"h: 2 x tap_distance = {um(2 * t['tap_distance'])} is below one site "
         f"{um(t['site_w'])}: tapcell's pitch, whole tap widths in it, is 0")
    for rule, (_, _, what) in LATCHUP.items():
        reach, across = latchup_reach(t, rule)
        need(reach <= r[rule] + EPS, rule,
             f"h: with tapcell -distance {um(t['tap_distance'])}, {what} reaches up to "
             f"{reach:.3f} um (tap_distance along the row, {um(across)} across) > {rule} = "
             f"{um(r[rule])}")
    return fails


# --- Main -------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    # Usage
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        print("usage: python3 template/check_template.py [template/isotap.tcl]\n"
              "Checks the row template against the kit's rule values and LEF files; exit 0 "
              "clean, 1 a failure, 2 an input cannot be read.", file=sys.stderr)
        return 2
    # Read and check
    path = argv[0] if argv else DEFAULT_TEMPLATE
    try:
        template = read_template(path)
        rules = read_rules(RULES)
        fails = check(template, rules, read_kit())
    except (TemplateError, KitError) as err:
        print(f"check_template: cannot check: {err}", file=sys.stderr)
        return 2
    if fails:
        for line in fails:
            print(f"{path}: {line}")
        print(f"{path}: {len(fails)} failure(s)")
        return 1
    print("template ok")
    # Latch-up margins
    limits = []
    for rule in LATCHUP:
        reach, across = latchup_reach(template, rule)
        limits.append(f"{rule} <= {um(rules[rule])}: reach {reach:.3f} um, tap_distance holds "
                      f"to {math.sqrt(rules[rule] ** 2 - across ** 2):.3f}")
    print(f"row height {um(template['row_h'])} um ({um(template['tracks_per_row'])} tracks of "
          f"{um(template['track'])}); latch-up with tap_distance {um(template['tap_distance'])}: "
          + "; ".join(limits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
