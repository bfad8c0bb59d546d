#!/usr/bin/env python3
"""Check the isotap row template (template/isotap.tcl) against the kit's own numbers.

    python3 template/check_template.py [template/isotap.tcl]

Every limit is read from the kit under $PDK_ROOT: rule values from the KLayout DRC deck's
sg13g2_tech_default.json, pitches, widths and the kit row height from the kit's LEF files.
No rule value is typed here. Prints each failure and exits 1, or prints "template ok" and a
summary and exits 0; a check that cannot run (tool, file or key missing) exits 2.
Python 3 standard library only; the template is read by tclsh, as the layout scripts read it.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from bisect import bisect_right
from functools import lru_cache

# Kits this checker knows the file layout of.
KITS = ("ihp-sg13g2",)
DEFAULT_KIT = "ihp-sg13g2"
RULE_DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
STDCELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_SITE = "CoreSite"  # the kit's standard-cell site, whose height the row must exceed

DEFAULT_TEMPLATE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "isotap.tcl")

# Template keys. Lengths are in um and must lie on the kit grid.
LENGTH_KEYS = (
    "track", "row_h", "site_w", "m1_offset", "m2_pitch", "m2_offset",
    "rail_w", "bias_w", "bias_y",
    "nwell_y0", "nwell_y1", "nwell_x_ext", "psd_vss_y0", "psd_vss_y1", "psd_p_y0", "psd_p_y1",
    "ptie_y0", "ptie_y1", "ntie_y0", "ntie_y1",
    "nmos_y0", "nmos_y1", "pmos_y0", "pmos_y1",
    "pin_track_min", "tap_distance",
)
COUNT_KEYS = ("tracks_per_row",)
NAME_KEYS = ("site_name", "tap_cell", "endcap_cell")
NUMBER_KEYS = LENGTH_KEYS + COUNT_KEYS
REQUIRED_KEYS = NUMBER_KEYS + NAME_KEYS

# Rule names used below, as the kit's deck spells them.
REQUIRED_RULES = (
    "grid", "M1_b", "M1_e", "M1_e_w", "Mn_a", "Mn_b", "Act_b",
    "NW_c", "NW_d", "NW_e", "pSD_a", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1",
    "LU_a", "LU_b",
)

# Latch-up model: core sizes the tap spacing must hold for (rows flip in pairs, so both
# odd and even row counts; widths on and off a whole number of tap pitches).
MODEL_ROWS = (1, 2, 3, 4, 5, 6)
MODEL_WIDTHS = (30.0, 57.6, 100.8, 200.0)

EPS = 1e-9


class TemplateError(Exception):
    """The template cannot be read: file, Tcl or key problem."""


class KitError(Exception):
    """A kit file or value this checker needs is missing or not in the expected form."""


# ----------------------------------------------------------------------------- template

def read_template(path=DEFAULT_TEMPLATE):
    """Source the Tcl template with tclsh and return its tpl array as a dict."""
    path = os.path.abspath(path)
    if not os.path.isfile(path):
        raise TemplateError(f"{path}: template file not found")
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        raise TemplateError(f"{path}: tclsh not found on PATH, cannot read the template")
    # The path goes in through the environment, so no Tcl quoting of it is needed.
    script = (
        "if {[catch {source $env(ISOTAP_TEMPLATE)} msg]} {puts stderr $msg; exit 2}\n"
        "if {![array exists tpl]} {puts stderr {no tpl array}; exit 3}\n"
        "foreach k [lsort [array names tpl]] {puts \"$k\\t$tpl($k)\"}\n"
    )
    env = dict(os.environ, ISOTAP_TEMPLATE=path)
    try:
        run = subprocess.run([tclsh], input=script, capture_output=True, text=True,
                             env=env, timeout=60)
    except (OSError, subprocess.SubprocessError) as err:
        raise TemplateError(f"{path}: tclsh failed to run: {err}") from err
    if run.returncode != 0:
        msg = run.stderr.strip().splitlines()
        raise TemplateError(f"{path}: Tcl error: {msg[0] if msg else 'exit %d' % run.returncode}")
    raw = {}
    for line in run.stdout.splitlines():
        key, sep, value = line.partition("\t")
        if not sep or not key:
            # A value with a newline in it, or anything else unexpected: never a pass.
            raise TemplateError(f"{path}: unparsed line from tclsh: {line!r}")
        raw[key] = value.strip()
    tpl = {}
    for key, value in raw.items():
        if key in NUMBER_KEYS:
            try:
                tpl[key] = float(value)
            except ValueError:
                raise TemplateError(f"{path}: key {key}: {value!r} is not a number") from None
            if not math.isfinite(tpl[key]):
                raise TemplateError(f"{path}: key {key}: {value!r} is not a finite number")
        elif key in NAME_KEYS:
            tpl[key] = value
        else:
            try:
                tpl[key] = float(value)
            except ValueError:
                tpl[key] = value
    missing = [k for k in REQUIRED_KEYS if k not in tpl]
    if missing:
        raise TemplateError(f"{path}: required key(s) missing: {', '.join(missing)}")
    return tpl


# ----------------------------------------------------------------------------- kit

def kit_root(kit=DEFAULT_KIT):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r} (this checker knows: {', '.join(KITS)})")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = os.path.join(pdk_root, kit)
    if not os.path.isdir(root):
        raise KitError(f"{root}: kit folder not found (PDK_ROOT={pdk_root})")
    return root


def read_rules(kit=DEFAULT_KIT):
    """The kit's DRC rule values (top key drc_rules); every rule used here must be a number."""
    path = os.path.join(kit_root(kit), RULE_DECK)
    try:
        with open(path, encoding="utf-8") as fh:
            deck = json.load(fh)
    except FileNotFoundError:
        raise KitError(f"{path}: rule file not found") from None
    except (OSError, ValueError) as err:
        raise KitError(f"{path}: cannot read rule file: {err}") from None
    rules = deck.get("drc_rules") if isinstance(deck, dict) else None
    if not isinstance(rules, dict):
        raise KitError(f"{path}: top key drc_rules missing")
    for name in REQUIRED_RULES:
        if name not in rules:
            raise KitError(f"{path}: rule {name} missing")
        value = rules[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"{path}: rule {name} = {value!r} is not a number")
    return dict(rules)


def _lef_block(text, opener, name, path):
    """The text between 'OPENER NAME' and 'END NAME' (one block, else the LEF is not simple)."""
    pat = re.compile(rf"^\s*{opener}\s+{re.escape(name)}\b(.*?)^\s*END\s+{re.escape(name)}\b",
                     re.S | re.M | re.I)
    found = pat.findall(text)
    if len(found) != 1:
        raise KitError(f"{path}: expected one {opener} {name} block, found {len(found)}")
    return found[0]


def _lef_value(block, keyword, what, path):
    """The single number of the one KEYWORD statement of a block; anything else fails loudly.

    Statements end at ';' (a SPACINGTABLE with its WIDTH rows is one statement).
    """
    text = re.sub(r"#[^\n]*", "", block)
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

    site = _lef_block(cell_text, "SITE", KIT_SITE, cell_lef)
    size = re.findall(r"^\s*SIZE\s+([^;]*);", site, re.M)
    m = re.fullmatch(r"\s*([0-9.]+)\s+BY\s+([0-9.]+)\s*", size[0]) if len(size) == 1 else None
    if m is None:
        raise KitError(f"{cell_lef}: SITE {KIT_SITE}: expected one simple 'SIZE w BY h'")
    kit = {"coresite_w": float(m.group(1)), "coresite_h": float(m.group(2))}

    units = re.findall(r"^\s*DATABASE\s+MICRONS\s+([0-9]+)\s*;", tech_text, re.M)
    if len(units) != 1:
        raise KitError(f"{tech_lef}: expected one UNITS DATABASE MICRONS statement")
    kit["dbu"] = int(units[0])

    for layer in ("Metal1", "Metal2"):
        block = _lef_block(tech_text, "LAYER", layer, tech_lef)
        kit[layer + "_pitch"] = _lef_value(block, "PITCH", f"LAYER {layer}", tech_lef)
        kit[layer + "_width"] = _lef_value(block, "WIDTH", f"LAYER {layer}", tech_lef)

    # The Metal2 pad of the kit's default single-cut Via1: a pin's via lands on it.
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


# ----------------------------------------------------------------------------- helpers

def worst_distance(distances):
    """The worst (largest) of several tie distances; empty means no tie at all."""
    distances = list(distances)
    if not distances:
        return math.inf
    return max(distances)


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


def _fmt(v):
    return f"{v:.4f}".rstrip("0").rstrip(".") if isinstance(v, float) else str(v)


# ----------------------------------------------------------------------------- latch-up model
#
# OpenROAD `tapcell -distance d`, as confirmed in OpenROAD's src/tap/src/tapcell.cpp
# (Tapcell::placeTapcells, read in the ISPDContest2026/OpenROAD fork at 695e8d97; older
# The-OpenROAD-Project/OpenROAD Tapcell::insertTapcells at 67f9594d keys the same rule on row
# index parity) and by running the openroad on this machine (see tests/test_template.py):
#   - endcaps first, one at each end of every row (fixed cells the taps then avoid);
#   - pitch = tap_w * floor(m * d / tap_w), m = 2 in inner rows, m = 1 in "edge" rows (rows on
#     the core's top or bottom boundary): so a tap every 2d, but every d in the first and last row;
#   - the first tap at llx + offset: offset = pitch / m in R0 rows and edge rows, = pitch in MX
#     (flipped) rows, so alternate rows are offset by d (the checkerboard);
#   - each x floored to the site grid; a tap that would overlap a placed cell moves to abut it
#     (left of it if it sticks out to the left), or is dropped; a tap past the row end is dropped.
# The intended row pattern (a tap every 2d per row, alternate rows offset by d, an endcap at both
# row ends) holds for inner rows; the first and last row get twice as many taps.

def tapcell_row(row_w, k, tap_w, site_w, end_w, is_edge, r0):
    """x spans (dbu) of the endcaps and taps OpenROAD places in one row starting at x=0.

    k = floor(2 d / tap_w): OpenROAD's pitches depend on d only through it.
    """
    cells = []
    if row_w >= 2 * end_w:
        cells = [(0, end_w), (row_w - end_w, row_w)]
    mult = 1 if is_edge else 2
    pitch = tap_w * (k // 2 if is_edge else k)  # = tap_w * floor(mult * d / tap_w)
    if pitch <= 0:
        raise ValueError("tap pitch rounds to 0: tap_distance is below the tap width")
    offset = pitch // mult if (r0 or is_edge) else pitch
    x = offset
    while x < row_w:
        x = (x // site_w) * site_w
        loc = _valid_location(x, tap_w, cells, row_w)
        if loc is not None:
            cells.append((loc, loc + tap_w))
            x = loc
        x += pitch
    return cells


def _valid_location(x, w, cells, row_w):
    hit = next(((a, b) for a, b in cells if x + w > a and x < b), None)
    if hit is None:
        loc = x
    elif x < hit[0]:
        loc = hit[0] - w
    elif x + w > hit[1]:
        loc = hit[1]
    else:
        return None
    if loc < 0 or loc + w > row_w:
        return None
    if hit is not None and any(loc + w > a and loc < b for a, b in cells):
        return None
    return loc


def _dx_to_line(xs, spans):
    """Horizontal distance (dbu) from each sample x to the nearest span of a sorted list."""
    starts = [a for a, _ in spans]
    out = []
    for x in xs:
        i = bisect_right(starts, x) - 1
        best = math.inf
        if i >= 0:
            best = max(0, x - spans[i][1])
        if i + 1 < len(spans):
            best = min(best, spans[i + 1][0] - x)
        out.append(best)
    return out


@lru_cache(maxsize=4096)
def _core_worst(rows, row_w, row_h, k, tap_w, site_w, step, nband, pband, ntie, ptie):
    """Worst band-to-tie distances (dbu) in one core: ((LU_a worst, where), (LU_b worst, where))."""
    def to_global(r, y0, y1):
        base = r * row_h
        if r % 2 == 0:  # R0: VSS at the bottom
            return base + y0, base + y1
        return base + row_h - y1, base + row_h - y0  # MX: flipped about the row's middle

    # Ties: every tap and endcap has an ntie under VDD and a ptie under VSS over its x span.
    nlines, plines = {}, {}
    for r in range(rows):
        cells = sorted(tapcell_row(row_w, k, tap_w, site_w, tap_w,
                                  r in (0, rows - 1), r % 2 == 0))
        nlines.setdefault((r // 2, to_global(r, *ntie)), []).extend(cells)
        plines.setdefault(to_global(r, *ptie), []).extend(cells)
    xs = list(range(0, row_w + 1, step))
    if xs[-1] != row_w:
        xs.append(row_w)
    dx = {}

    def line_dx(key, spans):
        if key not in dx:
            dx[key] = _dx_to_line(xs, sorted(set(spans)))
        return dx[key]

    result = []
    for band, lines, well_of in ((pband, nlines, True), (nband, plines, False)):
        worst, where = -1.0, None
        for r in range(rows):
            if well_of:
                # LU.a: P+ Activ in an NWell to a tie of the same NWell (rows 2k, 2k+1 share it).
                mine = [(yl, line_dx(("n", w, yl), s)) for (w, yl), s in lines.items()
                        if w == r // 2]
            else:
                # LU.b: N+ Activ in the substrate to any substrate tie.
                mine = [(yl, line_dx(("p", yl), s)) for yl, s in lines.items()]
            for y in to_global(r, *band):
                per_line = sorted((max(0, yl[0] - y, y - yl[1]), d) for yl, d in mine)
                for i, x in enumerate(xs):
                    best = math.inf
                    for dy, dxs in per_line:
                        if dy >= best:
                            break  # lines sorted by dy: no farther line can be nearer
                        d = math.hypot(dy, dxs[i])
                        if d < best:
                            best = d
                    if best > worst:
                        worst, where = best, (r, x, y)
        result.append((worst, where))
    return tuple(result)


def latchup_worst(tpl, kit, dist_um=None):
    """Worst latch-up distances (um) over the model's cores: {'LU_a': (d, desc), 'LU_b': ...}."""
    dbu = kit["dbu"]

    def q(v):
        return int(round(v * dbu))

    dist = q(tpl["tap_distance"] if dist_um is None else dist_um)
    site_w = q(tpl["site_w"])
    # The tap and the endcap are one site wide (lef/tap.lef); each carries both ties over it.
    k = (2 * dist) // site_w
    row_h = q(tpl["row_h"])
    step = max(1, site_w // 2)  # sample every half site: midpoints between site-aligned ties
    bands = tuple((q(tpl[lo]), q(tpl[hi])) for lo, hi in (
        ("nmos_y0", "nmos_y1"), ("pmos_y0", "pmos_y1"), ("ntie_y0", "ntie_y1"),
        ("ptie_y0", "ptie_y1")))
    found = {"LU_a": [], "LU_b": []}
    for rows in MODEL_ROWS:
        for width in MODEL_WIDTHS:
            row_w = (q(width) // site_w) * site_w  # rows hold whole sites
            (a, wa), (b, wb) = _core_worst(rows, row_w, row_h, k, site_w, site_w, step, *bands)
            for rule, d, w in (("LU_a", a, wa), ("LU_b", b, wb)):
                desc = (f"{rows} row(s) x {row_w / dbu:g} um core, row {w[0]}, "
                        f"x {w[1] / dbu:g} um, y {w[2] / dbu:g} um") if w else "no device band"
                found[rule].append((d / dbu, desc))
    worst = {}  # per rule, the worst core's distance and where it is
    for rule, items in found.items():
        d = worst_distance(v for v, _ in items)
        worst[rule] = (d, next(desc for v, desc in items if v == d))
    return worst


def latchup_failures(worst, rules, dist_um):
    out = []
    for rule, what in (("LU_a", "pmos band (P+ Activ in NWell) to the nearest ntie"),
                       ("LU_b", "nmos band (N+ Activ in PWell) to the nearest ptie")):
        d, desc = worst[rule]
        if not d <= rules[rule] + EPS:
            out.append(f"[{rule}] h: with tapcell -distance {_fmt(dist_um)}, {what} reaches "
                       f"{d:.3f} um > {rule} = {_fmt(rules[rule])} ({desc})")
    return out


def latchup_limit(tpl, rules, kit=None):
    """(largest passing, smallest failing) tap_distance on the kit grid, by the model.

    Bisects between the template's tap_distance (which must pass) and a failing distance
    found by doubling; the model's worst distance grows with the tap distance.
    """
    kit = kit or read_kit()
    grid = rules["grid"]

    def passes(n):
        return not latchup_failures(latchup_worst(tpl, kit, n * grid), rules, n * grid)

    lo = int(round(tpl["tap_distance"] / grid))
    if not passes(lo):
        raise ValueError(f"template tap_distance {tpl['tap_distance']} already fails latch-up")
    hi = 2 * lo
    while passes(hi):
        lo, hi = hi, 2 * hi
        if hi * grid > 100 * max(rules["LU_a"], rules["LU_b"]):
            raise ValueError("latch-up model never fails: ties cannot be missing")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if passes(mid):
            lo = mid
        else:
            hi = mid
    return round(lo * grid, 6), round(hi * grid, 6)


# ----------------------------------------------------------------------------- checks

def check(tpl, rules, kit=None):
    """All template checks; returns failure strings, each tagged with its rule or source."""
    kit = kit or read_kit()
    fails = []

    def need(ok, tag, msg):
        if not ok:
            fails.append(f"[{tag}] {msg}")

    r = rules
    t = tpl
    grid = r["grid"]

    # Positive sizes first: everything below divides by or steps with them.
    for key in ("track", "row_h", "site_w", "m2_pitch", "rail_w", "bias_w", "tap_distance"):
        need(t[key] > 0, "positive", f"{key} = {_fmt(t[key])} must be > 0")
    need(t["tracks_per_row"] > 0, "positive", "tracks_per_row must be > 0")
    if fails:
        return fails

    # a. Row height: whole Metal1 tracks, and taller than the kit's own standard-cell row.
    n = t["tracks_per_row"]
    need(abs(n - round(n)) < EPS, "tracks_per_row",
         f"a: tracks_per_row = {_fmt(n)} is not an integer")
    need(abs(t["row_h"] - n * t["track"]) < EPS, "row_h",
         f"a: row_h = {_fmt(t['row_h'])} != tracks_per_row x track = {_fmt(n * t['track'])}")
    need(t["row_h"] > kit["coresite_h"] + EPS, "CoreSite",
         f"a: row_h = {_fmt(t['row_h'])} must exceed the kit row height "
         f"{_fmt(kit['coresite_h'])} (SITE {KIT_SITE} SIZE, {STDCELL_LEF})")

    # b. Routing grid: the kit's Metal1 and Metal2 pitches (tech LEF).
    for key in ("site_w", "m2_pitch"):
        need(abs(t[key] - kit["Metal2_pitch"]) < EPS, "Metal2 PITCH",
             f"b: {key} = {_fmt(t[key])} != Metal2 PITCH {_fmt(kit['Metal2_pitch'])} ({TECH_LEF})")
    need(abs(t["track"] - kit["Metal1_pitch"]) < EPS, "Metal1 PITCH",
         f"b: track = {_fmt(t['track'])} != Metal1 PITCH {_fmt(kit['Metal1_pitch'])} ({TECH_LEF})")
    need(abs(t["m2_offset"] - t["site_w"] / 2) < EPS, "m2_offset",
         f"b: m2_offset = {_fmt(t['m2_offset'])} != site_w / 2 = {_fmt(t['site_w'] / 2)} "
         "(vertical Metal2 tracks at site centres, so mirrored cells share them)")

    # c. Kit grid.
    for key in LENGTH_KEYS:
        need(_on_grid(t[key], grid), "grid",
             f"c: {key} = {t[key]!r} is off the {_fmt(grid)} um grid (grid)")

    # d. Metal1 tracks against the rails (design review R9). A track whose wire touches a rail
    # belongs to the rail: the rail pin blocks it. The first track wholly clear of each rail is
    # the first signal track, and it must clear the rail by the wide-line spacing (M1.e).
    half = kit["Metal1_width"] / 2
    rh = t["rail_w"] / 2
    srule = "M1_e" if t["rail_w"] > r["M1_e_w"] + EPS else "M1_b"
    space = r[srule]
    need(-EPS <= t["m1_offset"] < t["track"] - EPS, "m1_offset",
         f"d: m1_offset = {_fmt(t['m1_offset'])} must be in [0, track)")
    k2 = 2 * t["m1_offset"] / t["track"]
    need(abs(k2 - round(k2)) < 1e-6, "flip",
         f"d: 2 x m1_offset = {_fmt(2 * t['m1_offset'])} is not a whole number of tracks, so a "
         "flipped row's Metal1 tracks miss the grid (rows flip in pairs)")
    tracks = metal1_tracks(t)
    vss_top = rh
    vdd_bot = t["row_h"] - rh
    free = [y for y in tracks if y - half > vss_top + EPS and y + half < vdd_bot - EPS]
    need(bool(free), srule, "d: no Metal1 track of the row is free of the rails")
    if free:
        for name, y, gap in (("VSS", free[0], free[0] - half - vss_top),
                             ("VDD", free[-1], vdd_bot - (free[-1] + half))):
            need(gap >= space - EPS, srule,
                 f"d: first signal Metal1 track {_fmt(y)} is {_fmt(gap)} um from the {name} "
                 f"rail edge, < {srule} = {_fmt(space)}")

    # e. Bias line (Metal2) inside the row.
    b_lo = t["bias_y"] - t["bias_w"] / 2
    b_hi = t["bias_y"] + t["bias_w"] / 2
    need(b_lo > EPS and b_hi < t["row_h"] - EPS, "bias",
         f"e: bias line {_fmt(b_lo)}..{_fmt(b_hi)} is not wholly inside the row "
         f"(0..{_fmt(t['row_h'])})")
    need(t["bias_w"] >= r["Mn_a"] - EPS, "Mn_a",
         f"e: bias_w = {_fmt(t['bias_w'])} < Mn_a = {_fmt(r['Mn_a'])}")

    # f. Lowest pin track: a Via1 Metal2 pad on it clears the bias line by Mn.b, the one below not.
    p = t["pin_track_min"]
    kp = (p - t["m1_offset"]) / t["track"]
    on_track = abs(kp - round(kp)) < 1e-6 and -EPS <= p < t["row_h"] - EPS
    need(on_track, "pin track",
         f"f: pin_track_min = {_fmt(p)} is not a Metal1 track of the row (m1_offset + k x track)")
    vh = kit["via1_m2_half_h"]
    gap = (p - vh) - b_hi
    need(gap >= r["Mn_b"] - EPS, "Mn_b",
         f"f: Via1 Metal2 pad on pin_track_min {_fmt(p)} is {_fmt(gap)} um above the bias line, "
         f"< Mn_b = {_fmt(r['Mn_b'])} (pad half-height {_fmt(vh)}, Via1_XX)")
    below = p - t["track"]
    if on_track and below >= t["m1_offset"] - EPS:
        gap_b = (below - vh) - b_hi
        need(gap_b < r["Mn_b"] - EPS, "Mn_b",
             f"f: the track below pin_track_min ({_fmt(below)}) already clears the bias line by "
             f"{_fmt(gap_b)} >= Mn_b = {_fmt(r['Mn_b'])}: pin_track_min is not the lowest "
             "pin track")

    # g. Well and implant bands (y from the VSS rail centre; rows flip in pairs and share them).
    def at_least(value, rule, what):
        need(value >= r[rule] - EPS, rule, f"g: {what} = {_fmt(value)} < {rule} = {_fmt(r[rule])}")

    at_least(t["nwell_y1"] - t["ntie_y1"], "NW_e", "NWell enclosure of ntie (nwell_y1 - ntie_y1)")
    at_least(t["ntie_y0"] - t["nwell_y0"], "NW_e", "NWell enclosure of ntie (ntie_y0 - nwell_y0)")
    # ties run across the tap's whole width, so at a row's end only this overhang encloses them
    at_least(t["nwell_x_ext"], "NW_e", "NWell past a cell side, enclosing a tie at the side (nwell_x_ext)")
    need(t["psd_p_y1"] <= t["ntie_y0"] - r["pSD_d1"] + EPS, "pSD_d1",
         f"g: psd_p_y1 = {_fmt(t['psd_p_y1'])} > ntie_y0 - pSD_d1 = "
         f"{_fmt(t['ntie_y0'] - r['pSD_d1'])}")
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
        need(t[b] > t[a] + EPS, "order", f"g: {b} = {_fmt(t[b])} must be above {a} = {_fmt(t[a])}")
    need(abs(t["psd_vss_y0"] + t["psd_vss_y1"]) < EPS, "shared",
         f"g: psd_vss band {_fmt(t['psd_vss_y0'])}..{_fmt(t['psd_vss_y1'])} not symmetric about "
         "VSS (0), which the flipped row below shares")
    need(abs(t["ptie_y0"] + t["ptie_y1"]) < EPS, "shared",
         f"g: ptie {_fmt(t['ptie_y0'])}..{_fmt(t['ptie_y1'])} not symmetric about VSS (0)")
    need(abs(t["ntie_y0"] + t["ntie_y1"] - 2 * t["row_h"]) < EPS, "shared",
         f"g: ntie {_fmt(t['ntie_y0'])}..{_fmt(t['ntie_y1'])} not symmetric about VDD "
         f"({_fmt(t['row_h'])}), which the flipped row above shares")
    need(t["nwell_y1"] >= t["row_h"] - EPS, "shared",
         f"g: nwell_y1 = {_fmt(t['nwell_y1'])} below row_h {_fmt(t['row_h'])}: the NWell must "
         "reach the flipped row above to merge with it")

    # Names: our own site (its height differs from the kit's) and two distinct cells.
    need(bool(t["site_name"]) and t["site_name"] != KIT_SITE, "names",
         f"site_name {t['site_name']!r} must be set and differ from the kit's {KIT_SITE}")
    need(bool(t["tap_cell"]) and bool(t["endcap_cell"]) and t["tap_cell"] != t["endcap_cell"],
         "names", f"tap_cell {t['tap_cell']!r} and endcap_cell {t['endcap_cell']!r} must be "
         "two different cells")

    # h. Latch-up under OpenROAD's tap placement.
    try:
        worst = latchup_worst(t, kit)
    except ValueError as err:
        fails.append(f"[tapcell] h: {err}")
    else:
        fails.extend(latchup_failures(worst, r, t["tap_distance"]))
    return fails


# ----------------------------------------------------------------------------- main

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        print("usage: python3 template/check_template.py [template/isotap.tcl]", file=sys.stderr)
        return 2
    path = argv[0] if argv else DEFAULT_TEMPLATE
    try:
        tpl = read_template(path)
        rules = read_rules()
        kit = read_kit()
        fails = check(tpl, rules, kit)
    except (TemplateError, KitError) as err:
        print(f"check_template: cannot check: {err}", file=sys.stderr)
        return 2
    if fails:
        for f in fails:
            print(f"{path}: {f}")
        print(f"{path}: {len(fails)} failure(s)")
        return 1
    worst = latchup_worst(tpl, kit)
    rule = max(worst, key=lambda k: worst[k][0])
    largest, _ = latchup_limit(tpl, rules, kit)
    print("template ok")
    print(f"row height {_fmt(tpl['row_h'])} um ({_fmt(tpl['tracks_per_row'])} tracks of "
          f"{_fmt(tpl['track'])}); worst latch-up distance {worst[rule][0]:.3f} um "
          f"({rule} <= {_fmt(rules[rule])}, {worst[rule][1]}); tap_distance "
          f"{_fmt(tpl['tap_distance'])} holds up to {_fmt(largest)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
