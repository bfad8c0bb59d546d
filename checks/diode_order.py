# ==========================================================================
# diode_order.py   Antenna cells' leakage order against their perimeter
# ==========================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from library_files import (ReadError as InputError, read_corners as read_limits,  # noqa: E402
                           read_table)

ROOT = Path(__file__).resolve().parents[1]
TAG  = "diode order"

STUDY_HEADER = ["structure", "kind", "diode", "corner", "vdd", "temp", "area_um2",
                "perimeter_um", "devices", "i_gmin1_pa", "i_gmin2_pa", "current_pa"]
FIT_HEADER   = ["diode", "corner", "term", "value", "unit", "derived"]
DIODES       = ("dantenna", "dpantenna")
KINDS        = ("cell", "probe")
NAME         = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER       = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# --- Fit terms --------------------------------------------------------------
# term: (unit, symbol, what it multiplies)
TERMS = {
    "ja": ("pA/um2",    "Ja", "area"),
    "jp": ("pA/um",     "Jp", "perimeter"),
    "jd": ("pA/device", "Jd", "per-device"),
}

# Treat two values as equal within this relative round-off: the study prints its figures to
# far fewer digits, so a difference below it is no order.
ROUND_OFF = 1e-9

# Hold a current at the gmin floor when |current_pa| <= |i_gmin1_pa - current_pa|: the
# extrapolation to zero gmin then took away a gmin term at least as large as the current it
# kept, so the figure is the simulator's, not the diode's. Call a group all at the floor
# undecided, and its largest-perimeter variant at the floor undecided too, whatever it leads.

DESCRIPTION = """\
For each corner of the limits, the structures of one diode and kind in the study's diode table
(diodes.csv) form a group. The variant with the largest perimeter must leak the most
(current_pa, extrapolated to zero gmin). Each pair of it and another variant is explained by
the fit's terms (diodes-fit.csv): the largest of Ja x dA, Jp x dP and Jd x dN in the direction
of the order decided it; a term not derived is not used. Exit 1: a tie for the largest
perimeter or in current; a variant leaking more than the largest perimeter; a group at the gmin
floor; a group of fewer than two variants or none at a corner; a fit row missing, or no derived
term to explain an order; an input not read."""


# --- Inputs -----------------------------------------------------------------
def read_corners(path):
    """[(name, vdd, temp)] of the [[corner]] tables of the limits file."""
    return [(c.name, c.vdd, c.temp) for c in read_limits(path)]


def number(text, path, line, column):
    """A finite float from a field; anything but a plain decimal number is an error."""
    if not NUMBER.fullmatch(text):
        raise InputError(path, line, f"{column}: \"{text}\" is not a number")
    if not math.isfinite(float(text)):
        raise InputError(path, line, f"{column}: \"{text}\" is not finite")
    return float(text)


def same(a, b):
    """Equal within round-off."""
    return abs(a - b) <= ROUND_OFF * max(abs(a), abs(b))


def one_of(path, line, what, value, allowed, joiner=" or "):
    """Stop on a value that is none of the allowed ones."""
    if value not in allowed:
        raise InputError(path, line, f"{what} \"{value}\" is not {joiner.join(allowed)}")


def read_study(path, corners):
    """{(diode, corner): [row dict]} of the study's diode table; every row must read."""
    limits = {name: (vdd, temp) for name, vdd, temp in corners}
    table, seen, kinds = {}, set(), {}
    for line, row in read_table(path, STUDY_HEADER, "study"):
        structure, kind, diode, corner = row[:4]
        # Names
        if not NAME.fullmatch(structure):
            raise InputError(path, line, f"structure \"{structure}\" is no structure name")
        one_of(path, line, f"{structure}: kind", kind, KINDS)
        one_of(path, line, f"{structure}: diode", diode, DIODES)
        if corner not in limits:
            raise InputError(path, line, f"{structure}: corner \"{corner}\" is no corner of "
                                         f"the limits")
        if (structure, diode, corner) in seen:
            raise InputError(path, line, f"{structure} {diode} {corner} given twice")
        seen.add((structure, diode, corner))
        if kinds.setdefault(structure, kind) != kind:
            raise InputError(path, line, f"{structure}: kind {kind} here, {kinds[structure]} "
                                         f"on an earlier row")
        # Numbers
        value = {column: number(text, path, line, column)
                 for column, text in zip(STUDY_HEADER[4:], row[4:])}
        where = f"{structure} {diode} {corner}"
        for column, limit in zip(("vdd", "temp"), limits[corner]):
            if not math.isclose(value[column], limit, rel_tol=1e-6, abs_tol=1e-9):
                raise InputError(path, line, f"{where}: {column} {value[column]:g}, corner "
                                             f"{corner} of the limits gives {limit:g}")
        for column in ("area_um2", "perimeter_um"):
            if value[column] < 0:
                raise InputError(path, line, f"{where}: {column} {value[column]:g} is negative")
        devices = value["devices"]
        if not (devices.is_integer() and devices >= 1):
            raise InputError(path, line, f"{where}: devices \"{row[8]}\" is no positive "
                                         f"integer")
        for column in ("i_gmin1_pa", "i_gmin2_pa"):
            if value[column] < 0:
                raise InputError(path, line, f"{where}: {column} {value[column]:g} is negative, "
                                             f"not a magnitude")
        table.setdefault((diode, corner), []).append({
            "name": structure, "kind": kind, "area": value["area_um2"],
            "perimeter": value["perimeter_um"], "devices": int(devices),
            "gmin1": value["i_gmin1_pa"], "current": value["current_pa"]})
    return table


def read_fit(path, corners):
    """{(diode, corner, term): value, None if not derived} of the study's fit table."""
    names = [c[0] for c in corners]
    fit = {}
    for line, row in read_table(path, FIT_HEADER, "fit"):
        diode, corner, term, text, unit, derived = row
        one_of(path, line, "diode", diode, DIODES)
        if corner not in names:
            raise InputError(path, line, f"{diode}: corner \"{corner}\" is no corner of the "
                                         f"limits")
        one_of(path, line, f"{diode} {corner}: term", term, TERMS, ", ")
        where = f"{diode} {corner} {term}"
        if unit != TERMS[term][0]:
            raise InputError(path, line, f"{where}: unit \"{unit}\", expected {TERMS[term][0]}")
        if (diode, corner, term) in fit:
            raise InputError(path, line, f"{where} given twice")
        # Derived: a number; not derived: no value
        if derived == "yes":
            fit[(diode, corner, term)] = number(text, path, line, "value")
        elif derived == "no":
            if text:
                raise InputError(path, line, f"{where}: derived no, but value \"{text}\"")
            fit[(diode, corner, term)] = None
        else:
            raise InputError(path, line, f"{where}: derived \"{derived}\" is not yes or no")
    return fit


# --- Wording ----------------------------------------------------------------
def pa(value):
    # Add 0.0: a product with a zero step prints as 0, never -0
    return f"{value + 0.0:#.4g}".rstrip(".") + " pA"


def devices_text(count):
    return f"{count} device{'s' if count != 1 else ''}"


def variant(row):
    return f"{row['name']} (P {row['perimeter']:.4g} um, {devices_text(row['devices'])})"


def term_text(term, lead, other):
    """The term's name with the two variants' figures it multiplies."""
    symbol, what = TERMS[term][1], TERMS[term][2]
    figures = {
        "ja": f"A {lead['area']:.4g} um2 against {other['area']:.4g} um2",
        "jp": f"P {lead['perimeter']:.4g} um against {other['perimeter']:.4g} um",
        "jd": f"{devices_text(lead['devices'])} against {other['devices']}",
    }[term]
    return f"the {what} term {symbol} ({figures})"


def at_floor(row):
    """The current lies at the gmin floor: no larger than the gmin term it was freed of."""
    term = abs(row["gmin1"] - row["current"])
    return abs(row["current"]) <= term * (1 + ROUND_OFF)


# --- Judgement --------------------------------------------------------------
def explain(lead, other, terms):
    """(term, text) of the term that decided the order of lead and other, term None if none."""
    # Contribution of each derived term to lead's current less other's
    step = {"ja": lead["area"] - other["area"], "jp": lead["perimeter"] - other["perimeter"],
            "jd": lead["devices"] - other["devices"]}
    parts = {term: terms[term] * step[term] for term in TERMS if terms[term] is not None}
    listed = f"{lead['name']} less {other['name']} by term: " + ", ".join(
        f"{TERMS[t][1]} {pa(parts[t]) if t in parts else 'not derived'}" for t in TERMS)
    if not parts:
        return None, f"no term derived; {listed}"
    sign = 1.0 if lead["current"] > other["current"] else -1.0
    best = max(parts, key=lambda t: sign * parts[t])
    if sign * parts[best] <= 0:
        return None, f"no derived term accounts for the order; {listed}"
    winner, loser = (lead, other) if sign > 0 else (other, lead)
    said = f"decided by {term_text(best, winner, loser)}"
    said += "" if best == "jp" else ", not the perimeter"
    return best, f"{said}; {listed}"


def judge_group(diode, corner, rows, terms):
    """(lines, failed) of one diode's variants at one corner."""
    where = f"{diode} {corner}"
    rows = sorted(rows, key=lambda r: r["name"])
    if len(rows) < 2:
        return [f"FAIL {where}: one variant only, {rows[0]['name']}: no order to judge"], True
    missing = [term for term in TERMS if term not in terms]
    if missing:
        return [f"FAIL {where}: no fit row for {', '.join(missing)}"], True
    # Largest perimeter, alone
    top = max(r["perimeter"] for r in rows)
    tied = [r for r in rows if same(r["perimeter"], top)]
    if len(tied) > 1:
        return [f"FAIL {where}: {' and '.join(r['name'] for r in tied)} tie for the largest "
                f"perimeter, P {top:.4g} um: undecided"], True
    lead = tied[0]
    # Gmin floor
    if all(at_floor(r) for r in rows):
        listed = ", ".join(f"{r['name']} {pa(r['current'])} (gmin term "
                           f"{pa(abs(r['gmin1'] - r['current']))})" for r in rows)
        return [f"FAIL {where}: every current lies at the gmin floor, none larger than its "
                f"gmin term: {listed}: undecided"], True
    # Each other variant
    lines, failed = [], False
    for other in (r for r in rows if r is not lead):
        if same(lead["current"], other["current"]):
            lines.append(f"FAIL {where}: {variant(lead)} and {variant(other)} leak alike, "
                         f"{pa(lead['current'])}: undecided")
            failed = True
            continue
        ahead = lead["current"] > other["current"]
        term, reason = explain(lead, other, terms)
        if not ahead:
            lines.append(f"FAIL {where}: {variant(other)} leaks more than {variant(lead)}, the "
                         f"largest perimeter, {pa(other['current'])} against "
                         f"{pa(lead['current'])}; {reason}")
            failed = True
        elif at_floor(lead):
            lines.append(f"FAIL {where}: {variant(lead)} leads {other['name']} with "
                         f"{pa(lead['current'])}, a current at the gmin floor (gmin term "
                         f"{pa(abs(lead['gmin1'] - lead['current']))}): undecided")
            failed = True
        elif term is None:
            lines.append(f"FAIL {where}: {variant(lead)} leaks more than {variant(other)}, "
                         f"{pa(lead['current'])} against {pa(other['current'])}; {reason}: "
                         f"undecided")
            failed = True
        else:
            lines.append(f"PASS {where}: {variant(lead)} leaks more than {variant(other)}, "
                         f"{pa(lead['current'])} against {pa(other['current'])}; {reason}")
    if not failed:
        lines.append(f"PASS {where}: {variant(lead)} leaks most, {pa(lead['current'])}, of "
                     f"{len(rows)} variants")
    return lines, failed


def run(args):
    """(lines, groups passed, groups failed) of the diode and kind at every corner."""
    corners = read_corners(args.limits)
    study = read_study(args.study, corners)
    fit = read_fit(args.fit, corners)
    lines, passed, failed = [], 0, 0
    for corner, _, _ in corners:
        rows = [r for r in study.get((args.diode, corner), []) if r["kind"] == args.kind]
        if not rows:
            lines.append(f"FAIL {args.diode} {corner}: no {args.kind} structure of "
                         f"{args.diode} in the study")
            failed += 1
            continue
        terms = {term: fit[(args.diode, corner, term)] for term in TERMS
                 if (args.diode, corner, term) in fit}
        found, bad = judge_group(args.diode, corner, rows, terms)
        lines += found
        failed += bad
        passed += not bad
    return lines, passed, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--study", required=True, help="the study's diodes.csv")
    parser.add_argument("--fit", required=True, help="the study's diodes-fit.csv")
    parser.add_argument("--diode", required=True, choices=DIODES, help="the kit diode judged")
    parser.add_argument("--kind", default="cell", choices=KINDS,
                        help="the structures grouped (default: cell, the finger variants)")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "isotap.limits.toml"),
                        help="the specification's corners")
    args = parser.parse_args(argv)
    what = f"{args.diode} {args.kind} groups"
    try:
        lines, passed, failed = run(args)
    except InputError as err:
        print(f"{TAG}: FAIL {err}")
        print(f"{TAG}: fail: {what}, input not read, none judged")
        return 1
    for line in lines:
        print(f"{TAG}: {line}")
    verdict = "fail" if failed or not passed else "pass"
    print(f"{TAG}: {verdict}: {what}, {passed} passed, {failed} failed")
    return 1 if verdict == "fail" else 0


if __name__ == "__main__":
    sys.exit(main())
