# ==========================================================================
# decap_estimate.py   Decap capacitance against Cox x gate area
# ==========================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_files import (CannotCheck, KitError, box_text, kit_root, load_gds,  # noqa: E402
                          read_layers)
from library_files import (ReadError, number, read_corners, read_library,  # noqa: E402
                           read_table)

ROOT = Path(__file__).resolve().parents[1]

# Hold study C / estimate within the library specification's window for the decap estimate.
# A sound decap reads about 0.70 to 0.78: poly depletion and the inversion layer's depth keep
# its C below Cox x area.
LOW, HIGH  = 0.65, 1.3
EPS0       = 8.8541878128e-12   # F/m, vacuum permittivity (CODATA 2018)
TAG        = "decap estimate"
CSV_HEADER = ["cell", "corner", "node", "cap_ff", "i_pa", "ff_per_na"]

# --- Kit files --------------------------------------------------------------
MODELS      = "libs.tech/ngspice/models"
MODEL_CARD  = "sg13g2_moslv_parm.lib"
CORNER_LIB  = "cornerMOSlv.lib"
# Models of sg13_lv_nmos and sg13_lv_pmos
MODEL_NAMES = {"NMOS": "sg13g2_lv_nmos_psp", "PMOS": "sg13g2_lv_pmos_psp"}
LAYERS      = {name: f"{name}.drawing"
               for name in ("GatPoly", "Activ", "NWell", "pSD", "ThickGateOx")}

DESCRIPTION = f"""\
Each decap of library_decaps (cells/library.tcl) against an estimate from its layout: the
capacitance the leakage study reports (decap.csv, study/leakage.tcl) over the sum of each
gate's area (GatPoly over Activ in GDS_DIR/CELL.gds) times the Cox of its type, PMOS in NWell
and pSD, NMOS outside both. Cox = eps0 x epsroxo / toxo, read from the kit's {MODEL_CARD}
with each corner's toxo factor from its section of {CORNER_LIB}. Exit 1: a ratio outside
{LOW:g} to {HIGH:g}, a decap without a study row at a corner or without a GDS, a gate of no
thin-oxide type, a cell with no gate. Exit 2: an input not read."""


# --- Study ------------------------------------------------------------------
def read_study(path, decaps, corner_names):
    """{(cell, corner): (cap_ff, line)} of the study's decap table."""
    study = {}
    for line, row in read_table(path, CSV_HEADER, "study"):
        cell, corner, node = (field.strip() for field in row[:3])
        if cell not in decaps:
            raise ReadError(path, line, f"cell \"{cell}\" is no decap of library_decaps")
        if corner not in corner_names:
            raise ReadError(path, line, f"{cell}: corner \"{corner}\" is no corner of the limits")
        if node != decaps[cell]:
            raise ReadError(path, line, f"{cell}: node \"{node}\", library_decaps gives "
                                        f"{decaps[cell]}")
        values = [number(v, f"{path}:{line}", CSV_HEADER[i]) for i, v in enumerate(row[3:], 3)]
        if (cell, corner) in study:
            raise ReadError(path, line, f"{cell} {corner} given twice")
        study[(cell, corner)] = (values[0], line)
    return study


# --- Model card -------------------------------------------------------------
def model_parameters(text, name, path):
    """{key: value text} of .model name, its + lines joined."""
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines) if re.match(rf"\.model\s+{name}\s", line, re.I)]
    if len(start) != 1:
        raise KitError(f"{path}: {len(start)} .model {name}, not one")
    body = [lines[start[0]]]
    for line in lines[start[0] + 1:]:
        if not line.startswith("+"):
            break
        body.append(line[1:])
    return {key.lower(): value.strip("'")
            for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(body))}


def corner_parameters(text, section, path):
    """{name: value} of the .param lines in .LIB section ... .ENDL."""
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\b", text, re.I | re.M | re.S)
    if not match:
        raise KitError(f"{path}: no section .LIB {section}")
    found = {}
    for key, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", match.group(1), re.M):
        try:
            found[key.lower()] = float(value)
        except ValueError:
            raise KitError(f"{path}: section {section}: {key} = {value} is not a number") from None
    return found


def oxide_number(value, what, path, params, section):
    """A card value: a number, or a number times one corner parameter."""
    terms = [t.strip() for t in value.split("*")]
    if len(terms) > 2:
        raise KitError(f"{path}: {what} = {value!r} not read")
    result = 1.0
    for term in terms:
        try:
            result *= float(term)
        except ValueError:
            if term.lower() not in params:
                raise KitError(f"{path}: {what} = {value!r}: {term} not in section {section} of "
                               f"{CORNER_LIB}") from None
            result *= params[term.lower()]
    if not (math.isfinite(result) and result > 0):
        raise KitError(f"{path}: {what} = {value!r} is not a positive number")
    return result


def read_cox(process, kit_dir):
    """{"NMOS": fF/um2, "PMOS": fF/um2} at the corner of process, from the kit's model card."""
    folder = os.path.join(kit_dir, MODELS)
    card_path, corner_path = (os.path.join(folder, name) for name in (MODEL_CARD, CORNER_LIB))
    texts = []
    for path in (card_path, corner_path):
        try:
            with open(path, encoding="utf-8", errors="replace") as handle:
                texts.append(handle.read())
        except OSError as err:
            raise KitError(f"{path}: can't read ({err.__class__.__name__})") from None
    # Section of cornerMOSlv.lib, named as char/corners.tcl names it
    section = f"mos_{process}"
    params = corner_parameters(texts[1], section, corner_path)
    cox = {}
    for kind, name in MODEL_NAMES.items():
        card = model_parameters(texts[0], name, card_path)
        for key in ("toxo", "epsroxo"):
            if key not in card:
                raise KitError(f"{card_path}: .model {name} has no {key}")
        tox = oxide_number(card["toxo"], f"{name} toxo", card_path, params, section)
        eps = oxide_number(card["epsroxo"], f"{name} epsroxo", card_path, params, section)
        # F/m2 to fF/um2
        cox[kind] = EPS0 * eps / tox * 1e3
    return cox


# --- Layout -----------------------------------------------------------------
def gate_areas(path, layers):
    """(NMOS um2, PMOS um2) of a cell's GDS; a gate of neither thin-oxide type raises ValueError."""
    import klayout.db as db
    layout, top = load_gds(path)
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*layers[name])
        return (db.Region(top.begin_shapes_rec(index)) if index is not None
                else db.Region()).merged()

    # Gates as the kit's lvs derives them, typed by NWell and pSD
    gate = region("GatPoly") & region("Activ")
    nwell, psd = region("NWell"), region("pSD")
    pmos = gate & nwell & psd
    nmos = gate - nwell - psd
    other = gate - pmos - nmos
    if not other.is_empty():
        raise ValueError(f"gate at {box_text(other.bbox(), dbu)} lies in only one of NWell and "
                         f"pSD: neither sg13_lv_nmos nor sg13_lv_pmos")
    thick = gate & region("ThickGateOx")
    if not thick.is_empty():
        raise ValueError(f"gate at {box_text(thick.bbox(), dbu)} lies under ThickGateOx: not "
                         f"an sg13_lv device")
    return nmos.area() * dbu * dbu, pmos.area() * dbu * dbu


# --- Judgement --------------------------------------------------------------
def margin(ratio):
    """Distance to the window's nearer edge: negative outside."""
    return min(ratio - LOW, HIGH - ratio)


def run(args):
    """(lines, failed, cannot, worst) of every decap at every corner."""
    # Every input but the GDS
    corners = read_corners(args.limits)
    decaps = read_library(args.library).decaps
    if not decaps:
        raise ReadError(args.library, 0, "library_decaps is empty")
    study = read_study(args.study, decaps, [c.name for c in corners])
    kit_dir = kit_root()
    cox = {c.name: read_cox(c.process, kit_dir) for c in corners}
    layers = read_layers(LAYERS)
    # Each decap
    lines, failed, cannot, worst = [], 0, 0, None
    for cell in decaps:
        gds = Path(args.gds_dir) / f"{cell}.gds"
        if not gds.is_file():
            lines.append(f"{TAG}: FAIL {cell}: no GDS {gds}")
            failed += 1
            continue
        try:
            # Count every gate: the tie devices' gates sit between the rails too and add to
            # the capacitance the study measures.
            area_n, area_p = gate_areas(gds, layers)
        except CannotCheck as err:
            print(f"{TAG}: ERROR {gds}: {err}", file=sys.stderr)
            cannot += 1
            continue
        except ValueError as err:
            lines.append(f"{TAG}: FAIL {cell}: {err}")
            failed += 1
            continue
        if area_n + area_p <= 0:
            lines.append(f"{TAG}: FAIL {cell}: no gate (GatPoly over Activ) in {gds}")
            failed += 1
            continue
        for corner in corners:
            where = f"{cell} {corner.name}"
            if (cell, corner.name) not in study:
                lines.append(f"{TAG}: FAIL {where}: no row in the study {args.study}")
                failed += 1
                continue
            cap = study[(cell, corner.name)][0]
            # Cox x area of each type
            c_n, c_p = cox[corner.name]["NMOS"], cox[corner.name]["PMOS"]
            estimate = area_n * c_n + area_p * c_p
            said = (f"study {cap:.4g} fF, estimate {estimate:.4g} fF (PMOS {area_p:.4g} um2 x "
                    f"{c_p:.4g} fF/um2, NMOS {area_n:.4g} um2 x {c_n:.4g} fF/um2)")
            if not (math.isfinite(cap) and cap > 0):
                lines.append(f"{TAG}: FAIL {where}: {said}: study capacitance not positive")
                failed += 1
                continue
            ratio = cap / estimate
            inside = margin(ratio) >= 0
            lines.append(f"{TAG}: {'PASS' if inside else 'FAIL'} {where}: {said}, ratio "
                         f"{ratio:.4f} (window {LOW:g} to {HIGH:g})")
            failed += not inside
            if worst is None or margin(ratio) < margin(worst[0]):
                worst = (ratio, where)
    return lines, failed, cannot, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--study", required=True, help="the study's decap.csv (study/leakage.tcl)")
    parser.add_argument("--gds-dir", required=True, help="folder of CELL.gds")
    parser.add_argument("--library", default=str(ROOT / "cells" / "library.tcl"),
                        help="the Tcl file that sets library_decaps")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "isotap.limits.toml"),
                        help="the specification's corners")
    args = parser.parse_args(argv)
    try:
        lines, failed, cannot, worst = run(args)
    except (ReadError, KitError, CannotCheck) as err:
        print(f"{TAG}: ERROR {err}", file=sys.stderr)
        return 2
    print(*lines, sep="\n")
    if worst is None:
        print(f"{TAG}: no ratio computed, {failed} failed, {cannot} not read")
    else:
        ratio, where = worst
        side = "inside" if margin(ratio) >= 0 else "outside"
        print(f"{TAG}: worst ratio {ratio:.4f} ({where}), {abs(margin(ratio)):.4f} {side} the "
              f"window {LOW:g} to {HIGH:g}; {failed} failed, {cannot} not read")
    return 2 if cannot else 1 if failed or worst is None else 0


if __name__ == "__main__":
    sys.exit(main())
