#!/usr/bin/env python3
"""Leakage agreement check: every leakage entry of the Liberty files against the leakage
study's independent run.

    python3 checks/leakage_agreement.py --study build/study/leakage.csv --pending signoff/pending
        [--verilog-dir cells] [--limits signoff/isotap.limits.toml] LIB [LIB ...]

Both sides use one definition: -sum(V x I) over every source (VDD, VSS, BIAS, each input
driver) at gmin 1e-15, on the netlist signoff extracts (design review R4). A Liberty's corner
is the [[corner]] of the limits file whose lib list holds a file of the same name; the
Liberty's nom_voltage and nom_temperature must be that corner's vdd and temp.

For each cell of each Liberty the expected states come from the pins: the inputs of the
cell's Verilog model (VERILOG_DIR/CELL/CELL.v). Each state needs exactly one leakage_power
whose `when` is that state (a product of input literals, in any order); a cell with no input
needs exactly one leakage_power without `when`. cell_leakage_power is held against the mean
of the study's states.

Fails (one line each, exit 1) on
  1. a missing, duplicated or unknown state; a `when` that is no full product of inputs;
  2. a leakage entry at a factor of 2 from the study or beyond (ratio >= 2 or <= 0.5),
     listed or not;
  3. an entry beyond 20% of the study (the specification's bar) not listed in PENDING as
     plan:leakage:CELL/CORNER/STATE with its reason (STATE as in the study's csv,
     "cell_leakage_power" for that entry, "-" for the no-when entry); a listed one is
     printed as listed;
  4. a negative or non-finite leakage in either file; no cell_leakage_power; a Liberty at
     another corner's voltage or temperature; a study cell missing from the Liberty.
The last line gives the worst deviation (liberty - study) / study and where. Exit 2 when an
input can't be read: a Liberty the parser can't read (unbalanced braces, a leakage_power
without value, a non-number), a missing file, a Liberty cell or state absent from the study,
a garbled study row or pending line. Python 3.11 standard library only.
"""

import argparse
import csv
import math
import os
import re
import sys

try:
    import tomllib
except ImportError:  # pragma: no cover
    tomllib = None

TAG = "leakage agreement"
BAR = 0.20      # the specification's bar: beyond it an entry fails unless listed in pending
FACTOR = 2.0    # a factor of 2 fails always: a doubled or halved entry
# Two values closer than this agree whatever their ratio: below the Liberty's printed
# precision and far below the smallest real cell leakage (tens of pW); the cells with no
# device (tap, fill1, biasend) leak nothing on both sides.
FLOOR_PW = 0.01
CSV_HEADER = ["cell", "corner", "state", "power_pw", "i_vdd_pa", "i_vss_pa", "i_bias_pa",
              "i_inputs_pa"]
POWER_UNITS = {"fw": 1e-3, "pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9, "w": 1e12}
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$|^[+-]?(nan|inf|infinity)$",
                    re.IGNORECASE)


class ReadError(Exception):
    """An input can't be read: the check must not pass or skip it."""

    def __init__(self, path, line, msg):
        super().__init__(f"{path}:{line}: {msg}" if line else f"{path}: {msg}")


def number(text, path, line, what):
    if not NUMBER.match(text.strip()):
        raise ReadError(path, line, f"{what}: \"{text}\" is not a number")
    return float(text)


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except (OSError, UnicodeDecodeError) as err:
        raise ReadError(path, 0, f"{what}: can't read ({err.__class__.__name__})") from None


# --------------------------------------------------------------------------- Liberty

class Group:
    def __init__(self, name, args, line):
        self.name, self.args, self.line = name, args, line
        self.simple = []    # (name, value, line)
        self.complex = []   # (name, args, line)
        self.groups = []

    def one(self, key, path, required=True):
        """The value and line of simple attribute key; twice is an error, never a pick."""
        found = [(v, n) for k, v, n in self.simple if k == key]
        if len(found) > 1:
            raise ReadError(path, found[1][1], f"{key} given twice in {self.name} "
                                               f"(line {self.line})")
        if not found:
            if required:
                raise ReadError(path, self.line, f"{self.name} has no {key}")
            return None, None
        return found[0]


PUNCT = set("{}();:,")


def tokens(text, path):
    """(kind, text, line): kind is one of the punctuation characters, "s" (string) or "w"."""
    out, i, n, line = [], 0, len(text), 1
    cont = re.compile(r"\\[ \t]*\r?\n")
    while i < n:
        c = text[i]
        m = cont.match(text, i)
        if m:  # a line continuation is white space
            i, line = m.end(), line + 1
            continue
        if c == "\n":
            i, line = i + 1, line + 1
        elif c.isspace():
            i += 1
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                raise ReadError(path, line, "comment /* never closed")
            line += text.count("\n", i, j)
            i = j + 2
        elif c == '"':
            start, j, buf = line, i + 1, []
            while True:
                if j >= n:
                    raise ReadError(path, start, "string never closed")
                m = cont.match(text, j)
                if m:
                    j, line = m.end(), line + 1
                    continue
                if text[j] == "\\" and j + 1 < n:
                    buf.append(text[j:j + 2])
                    j += 2
                    continue
                if text[j] == '"':
                    break
                if text[j] == "\n":
                    line += 1
                buf.append(text[j])
                j += 1
            out.append(("s", "".join(buf), start))
            i = j + 1
        elif c in PUNCT:
            out.append((c, c, line))
            i += 1
        else:
            j = i
            while j < n and not text[j].isspace() and text[j] not in PUNCT and text[j] != '"' \
                    and not text.startswith("/*", j) and not cont.match(text, j):
                j += 1
            out.append(("w", text[i:j], line))
            i = j
    return out


def parse_liberty(text, path="<text>"):
    """Return the top-level groups; raise ReadError on any text not read."""
    toks = tokens(text, path)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def values(stop, commas):
        """Values up to the stop character: each one or more words or strings, separated by
        commas where commas is true."""
        nonlocal pos
        vals, cur = [], []
        while True:
            t = peek()
            if t is None:
                raise ReadError(path, toks[-1][2], f"text ends before '{stop}'")
            if t[0] == stop:
                break
            if t[0] == ",":
                if not commas:
                    raise ReadError(path, t[2], "',' in a simple attribute")
                vals.append(" ".join(cur))
                cur = []
            elif t[0] in ("s", "w"):
                cur.append(t[1])
            else:
                raise ReadError(path, t[2], f"unexpected '{t[1]}'")
            pos += 1
        if cur or vals:
            vals.append(" ".join(cur))
        return vals

    def body(group):
        nonlocal pos
        while True:
            t = peek()
            if t is None:
                if group is None:
                    return
                raise ReadError(path, group.line,
                                f"group {group.name} never closed: unbalanced braces")
            if t[0] == "}":
                if group is None:
                    raise ReadError(path, t[2], "'}' without a group: unbalanced braces")
                pos += 1
                return
            if t[0] != "w":
                raise ReadError(path, t[2], f"expected a name, found '{t[1]}'")
            name, line = t[1], t[2]
            pos += 1
            t = peek()
            if t is None:
                raise ReadError(path, line, f"text ends after {name}")
            if t[0] == ":":
                pos += 1
                vals = values(";", False)
                if len(vals) != 1 or not vals[0]:
                    raise ReadError(path, line, f"{name}: no value")
                pos += 1
                if group is None:
                    raise ReadError(path, line, f"attribute {name} outside any group")
                group.simple.append((name, vals[0], line))
            elif t[0] == "(":
                pos += 1
                args = values(")", True)
                pos += 1
                t = peek()
                if t is not None and t[0] == "{":
                    pos += 1
                    g = Group(name, args, line)
                    body(g)
                    if group is None:
                        top.append(g)
                    else:
                        group.groups.append(g)
                elif t is not None and t[0] == ";":
                    pos += 1
                    if group is None:
                        raise ReadError(path, line, f"attribute {name} outside any group")
                    group.complex.append((name, args, line))
                else:
                    raise ReadError(path, line, f"{name} (...) is followed by neither '{{' nor ';'")
            else:
                raise ReadError(path, t[2], f"{name} is followed by '{t[1]}', not ':' or '('")

    top = []
    body(None)
    return top


def power_unit(text, path, line):
    m = re.match(r"^\s*(1|10|100)\s*([a-zA-Z]+)\s*$", text)
    if not m or m.group(2).lower() not in POWER_UNITS:
        raise ReadError(path, line, f"leakage_power_unit \"{text}\" not read")
    return int(m.group(1)) * POWER_UNITS[m.group(2).lower()]


class Liberty:
    """What the check reads of one Liberty file; values in pW."""

    def __init__(self, path):
        self.path = path
        top = parse_liberty(read_text(path, "Liberty"), path)
        libs = [g for g in top if g.name == "library"]
        if len(top) != 1 or len(libs) != 1:
            raise ReadError(path, 0, f"expected one library group, found "
                                     f"{[g.name for g in top]}")
        lib = libs[0]
        v, n = lib.one("nom_voltage", path)
        self.voltage = number(v, path, n, "nom_voltage")
        v, n = lib.one("nom_temperature", path)
        self.temperature = number(v, path, n, "nom_temperature")
        v, n = lib.one("leakage_power_unit", path)
        unit = power_unit(v, path, n)
        self.cells = {}  # name -> (line, cell_leakage_power or None, [(when or None, pW, line)])
        for g in lib.groups:
            if g.name != "cell":
                nested(g, path)
                continue
            if len(g.args) != 1 or not g.args[0]:
                raise ReadError(path, g.line, f"cell group with arguments {g.args}")
            name = g.args[0]
            if name in self.cells:
                raise ReadError(path, g.line,
                                f"cell {name} given twice (line {self.cells[name][0]})")
            v, n = g.one("cell_leakage_power", path, required=False)
            total = None if v is None else number(v, path, n, f"{name} cell_leakage_power") * unit
            entries = []
            for lp in g.groups:
                if lp.name != "leakage_power":
                    nested(lp, path)
                    continue
                v, n = lp.one("value", path)
                val = number(v, path, n, f"{name} leakage_power value") * unit
                when, _ = lp.one("when", path, required=False)
                entries.append((when, val, lp.line))
                for sub in lp.groups:
                    nested(sub, path)
            self.cells[name] = (g.line, total, entries)
        if not self.cells:
            raise ReadError(path, lib.line, "library holds no cell")


def nested(group, path):
    """A leakage_power anywhere but straight under a cell is not read: an error, not a skip."""
    for g in group.groups:
        if g.name == "leakage_power":
            raise ReadError(path, g.line, f"leakage_power inside {group.name} "
                                          f"(line {group.line}): only a cell's own are read")
        nested(g, path)


# --------------------------------------------------------------------------- states

class WhenError(Exception):
    pass


def parse_state(text, inputs):
    """Canonical state of a `when` product ("!A&B", "B & !A", "A' * B", "!A B"): the inputs
    in declaration order joined by &, ! for 0. WhenError if it is not one full input state."""
    if not text.strip():
        raise WhenError("empty when")
    assigned = {}
    negs, last, need_literal = 0, None, True
    for m in re.finditer(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(!)|(')|([&*])|(\S))", text):
        name, bang, prime, op, other = m.groups()
        if other is not None:
            raise WhenError(f"'{other}' is not a product of input literals")
        if bang:
            negs += 1
            need_literal = True
        elif name:
            # a pin right after a pin is Liberty's AND by white space
            if name not in inputs:
                raise WhenError(f"pin {name} is no input")
            if name in assigned:
                raise WhenError(f"pin {name} appears twice")
            assigned[name] = 1 - negs % 2
            negs, last, need_literal = 0, name, False
        elif prime:
            if last is None or need_literal:
                raise WhenError("' without a pin before it")
            assigned[last] = 1 - assigned[last]
        elif op:
            if need_literal:
                raise WhenError(f"'{op}' without a pin before it")
            need_literal = True
    if need_literal:
        raise WhenError("ends without a pin")
    missing = [p for p in inputs if p not in assigned]
    if missing:
        raise WhenError(f"not a full state: no {', '.join(missing)}")
    return "&".join(("" if assigned[p] else "!") + p for p in inputs)


def all_states(inputs):
    n = len(inputs)
    return ["&".join(("" if (k >> (n - 1 - i)) & 1 else "!") + p for i, p in enumerate(inputs))
            for k in range(1 << n)]


def verilog_inputs(path, cell):
    """The input pins of module cell, in declaration order; scalar pins only."""
    text = read_text(path, "Verilog")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    mods = re.findall(r"\bmodule\s+([A-Za-z_][A-Za-z0-9_$]*)", text)
    if mods != [cell]:
        raise ReadError(path, 0, f"expected one module {cell}, found {mods}")
    if re.search(r"\binout\b", text):
        raise ReadError(path, 0, "inout pin: not a leakage state input")
    inputs = []
    for decl in re.findall(r"\binput\b([^;)]*)", text):
        decl = re.split(r"\b(?:output|inout)\b", decl)[0]
        if "[" in decl:
            raise ReadError(path, 0, f"bus input ({decl.strip()}): not supported")
        decl = re.sub(r"\b(?:wire|reg|logic)\b", " ", decl)
        for name in (s.strip() for s in decl.split(",")):
            if not name:
                continue
            if not re.match(r"^[A-Za-z_][A-Za-z0-9_]*$", name):
                raise ReadError(path, 0, f"input \"{name}\" not read")
            if name in inputs:
                raise ReadError(path, 0, f"input {name} declared twice")
            inputs.append(name)
    return inputs


# --------------------------------------------------------------------------- other inputs

def read_corners(path):
    """[(name, vdd, temp, [lib file names])] of the limits file's [[corner]] tables."""
    if tomllib is None:
        raise ReadError(path, 0, "tomllib missing: Python 3.11 or later needed")
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except OSError as err:
        raise ReadError(path, 0, f"limits: can't read ({err.__class__.__name__})") from None
    except tomllib.TOMLDecodeError as err:
        raise ReadError(path, 0, f"limits: {err}") from None
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise ReadError(path, 0, "no [[corner]]")
    out = []
    for c in corners:
        try:
            name, vdd, temp, libs = c["name"], float(c["vdd"]), float(c["temp"]), c["lib"]
        except (KeyError, TypeError, ValueError):
            raise ReadError(path, 0, f"corner {c.get('name', '?')}: name, vdd, temp or lib "
                                     f"missing or not read") from None
        if not isinstance(libs, list) or not all(isinstance(x, str) for x in libs):
            raise ReadError(path, 0, f"corner {name}: lib is not a list of names")
        out.append((name, vdd, temp, [os.path.basename(x) for x in libs]))
    return out


def read_study(path, corner_names):
    """{(cell, corner): {state: pW}} from the study's csv; every row must read."""
    text = read_text(path, "study")
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != CSV_HEADER:
        raise ReadError(path, 1, f"header is not {','.join(CSV_HEADER)}")
    study = {}
    for n, row in enumerate(rows[1:], 2):
        if len(row) != len(CSV_HEADER):
            raise ReadError(path, n, f"{len(row)} fields, expected {len(CSV_HEADER)}")
        cell, corner, state = row[0].strip(), row[1].strip(), row[2].strip()
        if not cell or corner not in corner_names:
            raise ReadError(path, n, f"cell \"{cell}\" at corner \"{corner}\" not read")
        vals = [number(v, path, n, CSV_HEADER[i]) for i, v in enumerate(row[3:], 3)]
        states = study.setdefault((cell, corner), {})
        if state in states:
            raise ReadError(path, n, f"{cell} {corner} state \"{state}\" given twice")
        states[state] = (vals[0], n)
    return study


def read_pending(path):
    """{key: reason} of each plan:leakage: row; one of them without a reason can't be read."""
    listed = {}
    for n, raw in enumerate(read_text(path, "pending").splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        key, reason = (line.split(None, 1) + [""])[:2]
        reason = reason.strip()
        if not key.startswith("plan:leakage:"):
            continue
        if not reason:
            raise ReadError(path, n, f"{key} listed without its reason")
        if key.count("/") < 2:
            raise ReadError(path, n, f"{key}: not plan:leakage:CELL/CORNER/STATE")
        listed[key] = (reason, n)
    return listed


# --------------------------------------------------------------------------- the check

def pct(dev):
    return "inf" if math.isinf(dev) else f"{dev * 100:+.1f}%"


def fmt(pw):
    return f"{pw:.6g} pW"


class Result:
    def __init__(self):
        self.lines = []       # output lines
        self.failed = 0
        self.listed = 0
        self.entries = 0
        self.worst = None     # (|deviation|, where)
        self.used = set()     # pending keys that matched a deviating entry


def compare(res, cell, corner, label, lib_pw, study_pw, listed):
    """Judge one entry; return True when it failed."""
    where = f"{cell} {corner} {label}"
    key = f"plan:leakage:{cell}/{corner}/{label}"
    for side, v in (("liberty", lib_pw), ("study", study_pw)):
        if not math.isfinite(v) or v < 0:
            res.lines.append(f"{TAG}: FAIL {where}: {side} leakage {v:g} pW is negative or "
                             f"not finite")
            res.failed += 1
            return True
    res.entries += 1
    floor = abs(lib_pw - study_pw) < FLOOR_PW
    if study_pw == 0:
        dev, ratio = (0.0, 1.0) if floor else (math.inf, math.inf)
    else:
        dev, ratio = (lib_pw - study_pw) / study_pw, lib_pw / study_pw
    # the worst deviation is a real cell's: an entry that agrees within the floor and is
    # itself below 1 pW (a cell with no device) is no measure of agreement
    if not (floor and study_pw < 1.0) and (res.worst is None or abs(dev) > res.worst[0]):
        res.worst = (abs(dev), where)
    if floor:
        dev, ratio = 0.0, 1.0
    said = f"liberty {fmt(lib_pw)}, study {fmt(study_pw)}, {pct(dev)}"
    if ratio >= FACTOR or ratio <= 1 / FACTOR:
        res.lines.append(f"{TAG}: FAIL {where}: {said} (a factor of 2 fails, listed or not)")
        res.failed += 1
        res.used.add(key)
        return True
    if abs(dev) > BAR:
        res.used.add(key)
        if key in listed:
            res.lines.append(f"{TAG}: LISTED {where}: {said} ({key}: {listed[key][0]})")
            res.listed += 1
            return False
        res.lines.append(f"{TAG}: FAIL {where}: {said} (beyond 20%, not listed in pending "
                         f"as {key})")
        res.failed += 1
        return True
    return False


def check_cell(res, cell, corner, lib_cell, inputs, study_states, listed, study_path):
    """Every entry of one Liberty cell against the study."""
    line, total, entries = lib_cell
    before = res.failed
    expect = all_states(inputs) if inputs else [""]
    seen = {}
    for when, val, n in entries:
        if not inputs:
            if when is not None:
                res.lines.append(f"{TAG}: FAIL {cell} {corner}: leakage_power with when "
                                 f"\"{when}\" (line {n}), but {cell} has no input")
                res.failed += 1
                continue
            state = ""
        elif when is None:
            res.lines.append(f"{TAG}: FAIL {cell} {corner}: leakage_power without when "
                             f"(line {n}), but {cell} has inputs {', '.join(inputs)}")
            res.failed += 1
            continue
        else:
            try:
                state = parse_state(when, inputs)
            except WhenError as err:
                res.lines.append(f"{TAG}: FAIL {cell} {corner}: leakage_power when \"{when}\" "
                                 f"(line {n}): {err}")
                res.failed += 1
                continue
        if state in seen:
            res.lines.append(f"{TAG}: FAIL {cell} {corner}: two leakage_power groups for "
                             f"state {state or '(no when)'} (lines {seen[state][1]}, {n})")
            res.failed += 1
            continue
        seen[state] = (val, n)
    for state, (_, n) in study_states.items():
        if state not in expect:
            raise ReadError(study_path, n, f"{cell} {corner}: state \"{state}\" is no state "
                                           f"of {cell}'s inputs ({', '.join(inputs) or 'none'})")
    for state in expect:
        if state not in study_states:
            raise ReadError(study_path, 0, f"{cell} {corner}: state \"{state}\" absent from "
                                           f"the study")
    for state in expect:
        if state not in seen:
            res.lines.append(f"{TAG}: FAIL {cell} {corner}: no leakage_power for "
                             f"{'state ' + state if state else 'the cell (without when)'}")
            res.failed += 1
            continue
        compare(res, cell, corner, state or "-", seen[state][0], study_states[state][0], listed)
    if total is None:
        res.lines.append(f"{TAG}: FAIL {cell} {corner}: no cell_leakage_power")
        res.failed += 1
    else:
        mean = sum(study_states[s][0] for s in expect) / len(expect)
        compare(res, cell, corner, "cell_leakage_power", total, mean, listed)
    if res.failed == before:
        what = f"{len(expect)} states" if inputs else "no input: 1 entry without when"
        res.lines.append(f"{TAG}: ok {cell} {corner} ({what}, and cell_leakage_power)")


def run(args):
    corners = read_corners(args.limits)
    study = read_study(args.study, [c[0] for c in corners])
    listed = read_pending(args.pending)
    libs = []
    for path in args.liberty:
        base = os.path.basename(path)
        match = [c for c in corners if base in c[3]]
        if len(match) != 1:
            raise ReadError(path, 0, f"no single corner of {args.limits} lists a Liberty "
                                     f"named {base}")
        libs.append((path, match[0], Liberty(path)))
    inputs = {}
    for _, _, lib in libs:
        for cell in lib.cells:
            if cell not in inputs:
                inputs[cell] = verilog_inputs(
                    os.path.join(args.verilog_dir, cell, f"{cell}.v"), cell)

    res = Result()
    for path, (corner, vdd, temp, _), lib in libs:
        if abs(lib.voltage - vdd) > 1e-6 or abs(lib.temperature - temp) > 1e-6:
            res.lines.append(f"{TAG}: FAIL {path}: nom_voltage {lib.voltage:g}, nom_temperature "
                             f"{lib.temperature:g} are not corner {corner}'s {vdd:g} V, {temp:g} C")
            res.failed += 1
        for cell, lib_cell in lib.cells.items():
            if (cell, corner) not in study:
                raise ReadError(path, lib_cell[0], f"cell {cell} absent from the study at "
                                                   f"corner {corner}")
            check_cell(res, cell, corner, lib_cell, inputs[cell], study[(cell, corner)],
                       listed, args.study)
        for (cell, c) in study:
            if c == corner and cell not in lib.cells:
                res.lines.append(f"{TAG}: FAIL {path}: cell {cell} of the study at corner "
                                 f"{corner} is not in the Liberty")
                res.failed += 1
    for key, (_, n) in sorted(listed.items(), key=lambda kv: kv[1][1]):
        if key not in res.used:
            res.lines.append(f"{TAG}: note: {key} (pending line {n}) lists no entry beyond "
                             f"20% in this run")
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description="Leakage agreement: Liberty against the study.")
    ap.add_argument("--study", required=True, help="the study's csv (study/leakage.tcl)")
    ap.add_argument("--pending", required=True, help="signoff/pending")
    ap.add_argument("--verilog-dir", default="cells", help="folder of CELL/CELL.v")
    ap.add_argument("--limits", default="signoff/isotap.limits.toml",
                    help="the specification's corners and their Liberty names")
    ap.add_argument("liberty", nargs="+")
    args = ap.parse_args(argv)
    try:
        res = run(args)
    except ReadError as err:
        print(f"{TAG}: ERROR {err}", file=sys.stderr)
        return 2
    for line in res.lines:
        print(line)
    if res.worst is None:
        print(f"{TAG}: no entry compared, {res.failed} failed")
        return 1
    w = res.worst[0] * 100
    # one decimal, as the findings print it; below 0.1% two significant digits, so that
    # a real agreement is not printed as a zero
    pct_abs = "inf" if math.isinf(w) else f"{w:.1f}%" if w >= 0.1 or w == 0 else f"{w:.2g}%"
    print(f"{TAG}: worst deviation {pct_abs} ({res.worst[1]}), {res.entries} entries, "
          f"{res.failed} failed, {res.listed} listed")
    return 1 if res.failed else 0


if __name__ == "__main__":
    sys.exit(main())
