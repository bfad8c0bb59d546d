# ==========================================================================
# leakage_agreement.py   Liberty leakage against the leakage study
# ==========================================================================

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from library_files import (Liberty, ReadError, WhenError, all_states, corner_of,  # noqa: E402
                           number, parse_state, read_corners, read_table, read_text,
                           verilog_inputs)

# Hold every entry within 20% of the independent run, the library specification's bar for
# leakage agreement. signoff leaves it to the project (`signoff help models`: "Yours to test:
# constraints, energy and leakage to your own bound and definition"), and its arcs check
# holds only "three leakage states" within "a factor of 1.35".
BAR    = 0.20
FACTOR = 2.0    # fails either way, even listed
# Treat two values closer than this as equal whatever their ratio: it lies below the Liberty's
# printed precision and far below a real cell's leakage (tens of pW, `make study`), and the
# cells with no device (tap, fill1, biasend) leak nothing on both sides.
FLOOR_PW   = 0.01
TAG        = "leakage agreement"
CSV_HEADER = ["cell", "corner", "state", "power_pw", "i_vdd_pa", "i_vss_pa", "i_bias_pa",
              "i_inputs_pa"]

DESCRIPTION = f"""\
Every leakage entry of the Liberty files against the leakage study's run, both sides -sum(V x I)
over every source at gmin 1e-15. A Liberty's corner is the --limits corner whose lib list names
its file. A cell's states are those of its Verilog inputs (VERILOG_DIR/CELL/CELL.v): one
leakage_power each, `when` a full product of inputs, or one without `when` for no input.
cell_leakage_power is held against the study's mean. Exit 1: a state missing, twice or unknown;
an entry a factor of {FACTOR:g} off, listed or not; beyond {BAR:.0%} and not in PENDING as
plan:leakage:CELL/CORNER/STATE with a reason (STATE "-" without `when`); a negative or non-finite
leakage; no cell_leakage_power; a Liberty off its corner; a study cell missing. Exit 2: an input
not read."""


# --- Study and pending ---------------------------------------------------

def read_study(path, corner_names):
    """{(cell, corner): {state: (pW, line)}}; every row must read."""
    # One row per state
    study = {}
    for line, row in read_table(path, CSV_HEADER, "study"):
        cell, corner, state = (field.strip() for field in row[:3])
        if not cell or corner not in corner_names:
            raise ReadError(path, line, f"cell \"{cell}\" at corner \"{corner}\" not read")
        values = [number(v, f"{path}:{line}", CSV_HEADER[i]) for i, v in enumerate(row[3:], 3)]
        if state in study.setdefault((cell, corner), {}):
            raise ReadError(path, line, f"{cell} {corner} state \"{state}\" given twice")
        study[(cell, corner)][state] = (values[0], line)
    return study


def read_pending(path):
    """{key: (reason, line)} of each plan:leakage: row; one without a reason is an error."""
    listed = {}
    for line, raw in enumerate(read_text(path, "pending").splitlines(), 1):
        key, reason = (raw.strip().split(None, 1) + ["", ""])[:2]
        if not key.startswith("plan:leakage:"):
            continue
        if not reason.strip():
            raise ReadError(path, line, f"{key} listed without its reason")
        if key.count("/") < 2:
            raise ReadError(path, line, f"{key}: not plan:leakage:CELL/CORNER/STATE")
        listed[key] = (reason.strip(), line)
    return listed


# --- Judgement -----------------------------------------------------------

class Result:
    def __init__(self):
        self.lines, self.failed, self.listed, self.entries = [], 0, 0, 0
        # Worst deviation, pending keys used
        self.worst, self.used = (-1.0, None), set()

    def fail(self, text):
        self.lines.append(f"{TAG}: FAIL {text}")
        self.failed += 1


def compare(result, cell, corner, label, liberty_pw, study_pw, listed):
    """Judge one entry against the study."""
    where = f"{cell} {corner} {label}"
    key = f"plan:leakage:{cell}/{corner}/{label}"
    # Negative or non-finite leakage
    for side, value in (("liberty", liberty_pw), ("study", study_pw)):
        if not math.isfinite(value) or value < 0:
            return result.fail(f"{where}: {side} leakage {value:g} pW is negative or not finite")
    result.entries += 1
    # Deviation and ratio
    within_floor = abs(liberty_pw - study_pw) < FLOOR_PW
    if study_pw == 0:
        deviation = ratio = 0.0 if within_floor else math.inf
    else:
        deviation, ratio = (liberty_pw - study_pw) / study_pw, liberty_pw / study_pw
    # Leave a device-less cell within the floor out of the worst: rank real cells only
    if not (within_floor and study_pw < 1.0) and abs(deviation) > result.worst[0]:
        result.worst = (abs(deviation), where)
    if within_floor:
        deviation, ratio = 0.0, 1.0
    shown = "inf" if math.isinf(deviation) else f"{deviation * 100:+.1f}%"
    said = f"liberty {liberty_pw:.6g} pW, study {study_pw:.6g} pW, {shown}"
    # Factor off, beyond the bar
    if ratio >= FACTOR or ratio <= 1 / FACTOR:
        result.used.add(key)
        return result.fail(f"{where}: {said} (a factor of {FACTOR:g} fails, listed or not)")
    if abs(deviation) > BAR:
        result.used.add(key)
        if key not in listed:
            return result.fail(f"{where}: {said} (beyond {BAR:.0%}, not listed in pending as "
                               f"{key})")
        result.lines.append(f"{TAG}: LISTED {where}: {said} ({key}: {listed[key][0]})")
        result.listed += 1


def entry_state(result, name, corner, inputs, when, index):
    """The state of one leakage_power, or None after its failure line."""
    at = f"{name} {corner}: leakage_power {index}"
    if not inputs and when is not None:
        return result.fail(f"{at} has when \"{when}\", but {name} has no input")
    if inputs and when is None:
        return result.fail(f"{at} has no when, but {name} has inputs {', '.join(inputs)}")
    try:
        return parse_state(when, inputs) if inputs else ""
    except WhenError as err:
        return result.fail(f"{at} when \"{when}\": {err}")


def check_cell(result, cell, corner, inputs, states, listed, study):
    """Every entry of one Liberty cell against the study."""
    before, name = result.failed, cell.name
    expected = all_states(inputs) if inputs else [""]
    # State of each entry
    seen = {}
    for index, (when, value) in enumerate(cell.entries, 1):
        state = entry_state(result, name, corner, inputs, when, index)
        if state in seen:
            result.fail(f"{name} {corner}: two leakage_power groups for state "
                        f"{state or '(no when)'} (leakage_power {seen[state][1]}, {index})")
        elif state is not None:
            seen[state] = (value, index)
    # Study states against the inputs
    for state, (_, line) in states.items():
        if state not in expected:
            raise ReadError(study, line, f"{name} {corner}: state \"{state}\" is no state of "
                                         f"{name}'s inputs ({', '.join(inputs) or 'none'})")
    # Each state against the study
    for state in expected:
        if state not in states:
            raise ReadError(study, 0, f"{name} {corner}: state \"{state}\" absent from the study")
        if state not in seen:
            result.fail(f"{name} {corner}: no leakage_power for "
                        f"{'state ' + state if state else 'the cell (without when)'}")
        else:
            compare(result, name, corner, state or "-", seen[state][0], states[state][0], listed)
    # Total against the study's mean
    if cell.leakage is None:
        result.fail(f"{name} {corner}: no cell_leakage_power")
    else:
        mean = sum(states[state][0] for state in expected) / len(expected)
        compare(result, name, corner, "cell_leakage_power", cell.leakage, mean, listed)
    if result.failed == before:
        what = f"{len(expected)} states" if inputs else "no input: 1 entry without when"
        result.lines.append(f"{TAG}: ok {name} {corner} ({what}, and cell_leakage_power)")


def run(args):
    # Read every input
    corners = read_corners(args.limits)
    study = read_study(args.study, [c.name for c in corners])
    listed = read_pending(args.pending)
    libraries = [(path, corner_of(path, corners, args.limits), Liberty(path))
                 for path in args.liberty]
    names = dict.fromkeys(name for _, _, library in libraries for name in library.cells)
    inputs = {name: verilog_inputs(os.path.join(args.verilog_dir, name, f"{name}.v"), name)
              for name in names}
    # Judge each Liberty
    result = Result()
    for path, corner, library in libraries:
        if off := library.off_corner(corner):
            result.fail(f"{path}: {off}")
        for name, cell in library.cells.items():
            if (name, corner.name) not in study:
                raise ReadError(path, 0, f"cell {name} absent from the study at corner "
                                         f"{corner.name}")
            check_cell(result, cell, corner.name, inputs[name], study[(name, corner.name)],
                       listed, args.study)
        for name in [n for n, at in study if at == corner.name and n not in library.cells]:
            result.fail(f"{path}: cell {name} of the study at corner {corner.name} is not in "
                        f"the Liberty")
    # Pending keys not used
    for key, (_, line) in sorted(listed.items(), key=lambda item: item[1][1]):
        if key not in result.used:
            result.lines.append(f"{TAG}: note: {key} (pending line {line}) lists no entry beyond "
                                f"{BAR:.0%} in this run")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--study", required=True, help="the study's csv (study/leakage.tcl)")
    parser.add_argument("--pending", required=True, help="signoff/pending")
    parser.add_argument("--verilog-dir", default="cells", help="folder of CELL/CELL.v")
    parser.add_argument("--limits", default="signoff/isotap.limits.toml",
                        help="the specification's corners and their Liberty names")
    parser.add_argument("liberty", nargs="+", help="Liberty files, each in a corner's lib list")
    args = parser.parse_args(argv)
    try:
        result = run(args)
    except ReadError as err:
        print(f"{TAG}: ERROR {err}", file=sys.stderr)
        return 2
    print(*result.lines, sep="\n")
    if result.worst[1] is None:
        print(f"{TAG}: no entry compared, {result.failed} failed")
        return 1
    worst = result.worst[0] * 100
    # Print below 0.1% with two significant digits: a real agreement is no zero
    shown = ("inf" if math.isinf(worst) else f"{worst:.1f}%" if worst >= 0.1 or worst == 0
             else f"{worst:.2g}%")
    print(f"{TAG}: worst deviation {shown} ({result.worst[1]}), {result.entries} entries, "
          f"{result.failed} failed, {result.listed} listed")
    return 1 if result.failed else 0


if __name__ == "__main__":
    sys.exit(main())
