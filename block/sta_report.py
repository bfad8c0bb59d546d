# ==========================================================================
# sta_report.py   Proof block timing datasheet from OpenSTA reports
# ==========================================================================

import argparse
import hashlib
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))
from library_files import Liberty, ReadError, read_corners  # noqa: E402

# Fail past 5%: a factor of 2, a swapped rise and fall or another corner's Liberty lies far
# outside it, while the effective capacitance OpenSTA takes behind wire resistance lies within.
TOLERANCE = 0.05
ENDPOINTS = 5
MAKE      = "`make block-sta`"

DESCRIPTION = f"""\
The proof block's timing page from the reports and logs of block/rcx.tcl and block/sta.tcl in
STA_OUT. Exit 1 when a second calculation from the Liberty tables lies over {TOLERANCE:.0%} off."""


class ReportError(Exception):
    pass


# --- Inputs --------------------------------------------------------------

def shown(path):
    """A path as the committed page may show it: no machine path."""
    path = Path(os.path.normpath(path if Path(path).is_absolute() else ROOT / path))
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        base = os.environ.get(variable)
        if base and path.is_relative_to(Path(base).resolve()):
            return f"${variable}/{path.relative_to(Path(base).resolve())}"
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    return f"{path.name} (outside the repository)"


def run_info(out):
    info = {"liberty": {}}
    for line in (out / "run.txt").read_text().splitlines():
        key, _, value = line.partition(" ")
        if key == "liberty":
            corner, path, name = value.split()
            info["liberty"][corner] = (path, name)
        else:
            info[key] = value
    # Required keys
    missing = [key for key in ("date", "corners", "verilog", "spef", "sta_version", "sta_out",
                               "limits", "clock", "input_transition", "output_load", "instances")
               if key not in info]
    if missing:
        raise ReportError(f"{out}/run.txt: no {', '.join(missing)}")
    info["corners"] = info["corners"].split()
    return info


def check_log(path, marker):
    text = Path(path).read_text()
    if not re.search(rf"^{re.escape(marker)}", text, re.M):
        raise ReportError(f"{path}: no '{marker}' line: the run did not finish")
    return text


# --- Path reports --------------------------------------------------------

# Numbers, edge, pin, (cell)
LINE = re.compile(r"^\s*(?P<numbers>(?:-?[0-9.]+\s+)+)(?P<edge>[\^v])\s+(?P<pin>\S+)\s+"
                  r"\((?P<cell>[^)]+)\)\s*$")


def path_stages(text, source):
    """Stages of the first path of a report_checks report with slew and capacitance fields."""
    lines = []
    for line in text.split("data arrival time")[0].splitlines():
        match = LINE.match(line)
        if match:
            lines.append(([float(x) for x in match["numbers"].split()], match["edge"],
                          match["pin"], match["cell"]))
    if len(lines) < 3 or len(lines) % 2:
        raise ReportError(f"{source}: no path lines, or a cell pin without its pair")
    start, end = lines[0], lines[-1]
    if start[3] != "in" or len(start[0]) != 5 or end[3] != "out":
        raise ReportError(f"{source}: path is not from an input port to an output port")
    stages = []
    for into, out in zip(lines[1:-1:2], lines[2:-1:2]):
        if len(into[0]) != 3 or len(out[0]) != 5 or into[3] != out[3]:
            raise ReportError(f"{source}: cannot pair {into[2]} with {out[2]}")
        stages.append({
            "inst": out[2].split("/")[0], "cell": out[3],
            "in_pin": into[2].split("/")[1], "out_pin": out[2].split("/")[1],
            "in_edge": into[1], "out_edge": out[1], "in_slew": into[0][0], "wire": into[0][1],
            "load": out[0][1], "out_slew": out[0][2], "delay": out[0][3], "time": out[0][4]})
    head = dict(re.findall(r"^(Startpoint|Endpoint|Corner): (\S+)", text, re.M))
    arrival = re.search(r"^\s*(-?[0-9.]+)\s+data arrival time", text, re.M)
    if not arrival:
        raise ReportError(f"{source}: no data arrival time")
    return {"start": start, "end": end, "stages": stages, "head": head,
            "arrival": float(arrival.group(1))}


def endpoints(text, source):
    """(name, arrival) of each endpoint of a report_checks -format end report."""
    rows = re.findall(r"^(\S+) \((?:output|input)\)\s+[-0-9.]+\s+([-0-9.]+)\s+[-0-9.]+", text, re.M)
    if not rows:
        raise ReportError(f"{source}: no endpoints")
    return [(name, float(arrival)) for name, arrival in rows]


# --- Second calculation --------------------------------------------------

def bracket(axis, x):
    """Lower index of the axis interval that holds x (the end ones extrapolate)."""
    return next((i for i in range(len(axis) - 2) if x < axis[i + 1]), len(axis) - 2)


def interpolate(slews, loads, values, slew, load):
    """Bilinear between the four grid points around (slew, load)."""
    i, j = bracket(slews, slew), bracket(loads, load)
    t = (slew - slews[i]) / (slews[i + 1] - slews[i])
    u = (load - loads[j]) / (loads[j + 1] - loads[j])
    v00, v01, v10, v11 = values[i][j], values[i][j + 1], values[i + 1][j], values[i + 1][j + 1]
    value = (1 - t) * (1 - u) * v00 + (1 - t) * u * v01 + t * (1 - u) * v10 + t * u * v11
    return value, {"slews": (slews[i], slews[i + 1]), "loads": (loads[j], loads[j + 1]),
                   "values": (v00, v01, v10, v11)}


def second_calculation(liberty, stage):
    edge, rows = "rise" if stage["out_edge"] == "^" else "fall", []
    for what, table, sta_value in (("delay", f"cell_{edge}", stage["delay"]),
                                   ("slew", f"{edge}_transition", stage["out_slew"])):
        grid = liberty.table(stage["cell"], stage["out_pin"], stage["in_pin"], table)
        value, around = interpolate(*grid, stage["in_slew"], stage["load"])
        rows.append({"what": what, "table": table, "second": value, "sta": sta_value,
                     "difference": (sta_value - value) / value, "around": around})
    return rows


def corner_results(out, corner, spec, info):
    """The corner's Liberty, paths and second calculations, each checked."""
    if corner not in spec:
        raise ReportError(f"corner {corner} is not in {info['limits']}")
    lib_path, lib_name = info["liberty"][corner]
    liberty = Liberty(lib_path)
    # Liberty's nominal corner
    if off := liberty.off_corner(spec[corner]):
        raise ReportError(f"{lib_path}: {off}")
    # Paths and endpoints
    fine, shortest = (path_stages((out / f"{corner}_{kind}.rpt").read_text(),
                                  f"{corner}_{kind}.rpt") for kind in ("max_fine", "min"))
    if fine["head"].get("Corner") != corner:
        raise ReportError(f"{corner}_max_fine.rpt reports corner {fine['head'].get('Corner')}")
    ends = endpoints((out / f"{corner}_max_end.rpt").read_text(), f"{corner}_max_end.rpt")
    if abs(ends[0][1] - fine["arrival"]) > 0.0015:
        raise ReportError(f"{corner}: worst endpoint {ends[0][1]} ns, worst path "
                          f"{fine['arrival']} ns")
    # Input transition: the constraint's
    in_slew = float(info["input_transition"].split()[0])
    if abs(fine["start"][0][2] - in_slew) > 1e-4:
        raise ReportError(f"{corner}: input slew {fine['start'][0][2]}, constraint {in_slew}")
    # Two stages, second calculation
    checks = []
    for tag, stage, why in (("a", fine["stages"][-1], "last stage, driving the output port"),
                            ("b", fine["stages"][0], "first stage, from the input port")):
        for row in second_calculation(liberty, stage):
            if abs(row["difference"]) > TOLERANCE:
                raise ReportError(
                    f"{corner} {stage['inst']} {row['what']}: sta {row['sta']:.5f} ns, Liberty "
                    f"{row['table']} {row['second']:.5f} ns ({100 * row['difference']:+.1f} %)")
            checks.append((tag, stage, why, row))
    return {"lib": (lib_path, lib_name, liberty.voltage, liberty.temperature), "path": fine,
            "ends": ends, "min": shortest, "checks": checks}


# --- Page ----------------------------------------------------------------

PAGE = """\
<!-- Generated by block/sta_report.py from the reports of block/rcx.tcl and block/sta.tcl; \
do not edit. -->
# Static timing of the proof block

Every figure on this page comes from {make}: OpenRCX extracts the routed block's wires, OpenSTA
times the block with the project's Liberty files, one scene a corner of the specification, and
block/sta_report.py writes this page.

## 1. Design

The proof block (`make block`) is chains of {cells} placed and routed in the row template:
{instances} instances with taps, row ends and fillers; its worst path has {stages} stages. It is
timed with these constraints at every corner:

| constraint | value | why |
|---|---|---|
| clock | virtual `vclk`, {period} | the block is combinational; the period only sets the slack |
| input and output delay | 0 | arrival at an output is the path's own delay |
| input transition | {input_transition} | every signal input |
| output load | {output_load} ({load_ff:g} fF) | every signal output, on top of the wire |
| hi0..7, lo0..7 | no timed path | tiehi and tielo have no input arc: constants |

## 2. Corners and parasitics

The corners are the specification's ({limits}); each Liberty's nominal voltage and temperature
are checked against its corner:

| corner | Liberty | VDD (V) | T (C) | wires: specification | wires: this run |
|---|---|---|---|---|---|
{corner_rows}

Parasitics: OpenRCX (`extract_parasitics`) with the kit's own rules ({rules}){counts}. The rules
are the typical interconnect: their wire resistances are the RPSQ of the kit's sg13g2_typ.itf
over the minimum width, and the kit's LibreLane configuration uses the same file as its nominal
rule set. Its max and min files are commented out there as untried{unmet}; one SPEF serves every
scene. VDD, VSS and BIAS are special nets with no cell pin in the Liberty and carry neither
parasitics nor timing.

## 3. Worst arrivals

The worst arrival (max, setup) and the shortest path (min, hold) at each corner, from {make};
{last}'s worst arrival is {ratio:.2f} x {first}'s:

| corner | worst path | worst arrival (ns) | shortest path | shortest arrival (ns) |
|---|---|---:|---|---:|
{arrival_rows}

The worst {count} endpoints (max, setup) at each corner, from {make}:

{endpoint_rows}

## 4. Worst paths

{paths}

## 5. Second calculation against the Liberty tables

Two stages of each worst path, calculated a second time by {make} apart from OpenSTA: the
Liberty table of the stage's output edge, read from the Liberty file, bilinear between the four
grid points around the stage's input slew and total load as OpenSTA reported them (0.01 ps).
OpenSTA takes the delay at an effective capacitance a little under the total when wire
resistance shields part of the net, so it may sit slightly below; over {tolerance:.0%} apart fails:

| check | corner | stage | table | in slew (ns) | load (pF) | grid slews | grid loads | \
grid values | second (ns) | sta (ns) | sta - second |
|---|---|---|---|---:|---:|---|---|---|---:|---:|---:|
{second_rows}

Grid values in the order (slew 1, load 1), (slew 1, load 2), (slew 2, load 1), (slew 2, load 2).

## 6. Run

This page was written on {date} from {sources}, with OpenSTA {sta_version}. {make} runs
block/rcx.tcl (OpenRCX), block/sta.tcl (OpenSTA) and `python3 block/sta_report.py {sta_out}
{page}` from the repository root, on these inputs (sha256, first 12 digits):

| input | file | sha256 (12) |
|---|---|---|
{input_rows}
"""
STAGE  = ("| {inst} | {cell} | {in_pin} {in_edge} | {in_slew:.3f} | {wire:.3f} | {out_pin} "
          "{out_edge} | {load:.4f} | {out_slew:.3f} | {delay:.3f} | {time:.3f} |")
END    = "| {0} | port | | {1:.3f} | {2:.3f} | | | | | {3:.3f} |"
SECOND = ("| {corner}-{tag} {what} | {corner} | {inst} {cell} {in_pin}{in_edge} to {out_pin}"
          "{out_edge} ({why}) | {table} | {in_slew:.5f} | {load:.5f} | {slews[0]:g}, {slews[1]:g} "
          "| {loads[0]:g}, {loads[1]:g} | {grid} | {second:.5f} | {sta:.5f} | {percent:+.1f} % |")
PATH = """\
### 4.{number} {corner}: {start} to {end}, {arrival:.3f} ns

Each stage of the worst path at {corner}, from {make}: slew at the input pin, the wire's delay into
the cell, load (pins and wire), slew at the output pin, the cell's delay and the arrival:

| stage | cell | in | in slew (ns) | wire (ns) | out | load (pF) | out slew (ns) | delay (ns) | \
arrival (ns) |
|---|---|---|---:|---:|---|---:|---:|---:|---:|
{rows}"""


def git_state():
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise ReportError(f"git {' '.join(args)}: {result.stderr.strip()}")
        return result.stdout.rstrip("\n")
    head = git("rev-parse", "--short=12", "HEAD")
    # Dirty sources of this run
    dirty = [line[3:] for line in git("status", "--porcelain", "--untracked-files=all", "--",
                                      "block", "lib", "lef", "signoff", "char", "template",
                                      "checks/library_files.py").splitlines()]
    more = f" and {len(dirty) - 8} more" if len(dirty) > 8 else ""
    return f"commit {head} with a work tree that differs in {', '.join(dirty[:8])}{more}" \
        if dirty else f"commit {head}"


def listed(names):
    """Names as prose: a, b and c."""
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def row(*cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def page(info, results, corners, spec, md_path, rcx, database, rules):
    first, last = corners[0], corners[-1]
    stages = results[first]["path"]["stages"]
    # Corners, arrivals, endpoints
    corner_rows = [row(c, *results[c]["lib"][1:2], *(f"{x:g}" for x in results[c]["lib"][2:]),
                       ", ".join(f"{k} {v}" for k, v in spec[c].wires.items()) or "not stated",
                       "typical") for c in corners]
    arrival_rows = [row(c, *(x for kind in ("path", "min") for x in (
        "{Startpoint} to {Endpoint}".format(**results[c][kind]["head"]),
        f"{results[c][kind]['arrival']:.3f}"))) for c in corners]
    endpoint_rows = [row("rank", *(f"{c} {what}" for c in corners
                                   for what in ("endpoint", "arrival (ns)"))),
                     "|---|" + "---|---:|" * len(corners)]
    for k in range(ENDPOINTS):
        ends = [results[c]["ends"] for c in corners]
        endpoint_rows.append(row(k + 1, *(x for e in ends for x in (
            (e[k][0], f"{e[k][1]:.3f}") if k < len(e) else ("", "")))))
    # Worst paths
    paths = []
    for number, c in enumerate(corners, 1):
        path, end = results[c]["path"], results[c]["path"]["end"]
        rows = [STAGE.format(**stage) for stage in path["stages"]]
        rows.append(END.format(end[2], *end[0]))
        paths.append(PATH.format(number=number, corner=c, start=path["head"]["Startpoint"],
                                 end=path["head"]["Endpoint"], arrival=path["arrival"],
                                 make=MAKE, rows="\n".join(rows)))
    # Second calculation
    second_rows = [SECOND.format(corner=c, tag=tag, why=why, **stage, **check, **check["around"],
                                 grid=", ".join(f"{x:.5g}" for x in check["around"]["values"]),
                                 percent=100 * check["difference"])
                   for c in corners for tag, stage, why, check in results[c]["checks"]]
    # Parasitics and inputs
    counts = re.search(r"Extract (\d+) nets, (\d+) rsegs, (\d+) caps, (\d+) ccs", rcx)
    unmet = "; ".join(f"{c} has typical wires, not the specification's "
                      f"{'/'.join(sorted(set(spec[c].wires.values())))}"
                      for c in corners if spec[c].wires)
    inputs = [("routed database (OpenRCX)", database), ("extraction rules", rules),
              ("routed netlist", info["verilog"]), ("parasitics (SPEF)", info["spef"]),
              *((f"Liberty {c}", results[c]["lib"][0]) for c in corners)]
    text = PAGE.format(
        make=MAKE, cells=listed(sorted({stage["cell"] for stage in stages})),
        instances=info["instances"], stages=len(stages),
        period=info["clock"].split("period ")[1].split(",")[0],
        input_transition=info["input_transition"], output_load=info["output_load"],
        load_ff=float(info["output_load"].split()[0]) * 1000, limits=shown(info["limits"]),
        corner_rows="\n".join(corner_rows), rules=shown(rules),
        counts=(f" ({counts[1]} nets, {counts[2]} resistors, {counts[3]} grounded and "
                f"{counts[4]} coupling capacitors; coupling under 0.1 fF grounded)"
                if counts else ""), unmet=f", so **{unmet}**" if unmet else "",
        last=last, first=first,
        ratio=results[last]["path"]["arrival"] / results[first]["path"]["arrival"],
        arrival_rows="\n".join(arrival_rows), count=ENDPOINTS,
        endpoint_rows="\n".join(endpoint_rows), paths="\n\n".join(paths), tolerance=TOLERANCE,
        second_rows="\n".join(second_rows), date=info["date"], sources=git_state(),
        sta_version=info["sta_version"], sta_out=shown(info["sta_out"]), page=shown(md_path),
        input_rows="\n".join(row(what, shown(path), hashlib.sha256(Path(path).read_bytes())
                                  .hexdigest()[:12]) for what, path in inputs))
    # Wrap prose to the other pages' width, tables and headings left as they are; hold each code
    # span's spaces as NUL while wrapping, so that no span breaks
    return "\n\n".join(
        part.strip("\n") if part.lstrip().startswith(("|", "#", "<!--")) else "\n".join(
            textwrap.wrap(re.sub(r"`[^`]*`", lambda span: span[0].replace(" ", "\0"), " ".join(
                part.split())), 92, break_on_hyphens=False)).replace("\0", " ")
        for part in text.split("\n\n")) + "\n"


def build(out, md_path):
    info = run_info(out)
    check_log(out / "sta.log", "block/sta.tcl: DONE")
    corners = info["corners"]
    spec = {corner.name: corner for corner in read_corners(info["limits"])}
    # Figures without wires: no page
    if info["spef"].startswith("none"):
        raise ReportError("the run has no SPEF: the page's figures need the wires")
    # SPEF that OpenRCX wrote
    rcx = check_log(out / "rcx.log", "block/rcx.tcl: DONE")
    found = dict(re.findall(r"^block/rcx.tcl: (read|rules|wrote) ([^\s,]+)", rcx, re.M))
    if len(found) != 3:
        raise ReportError("rcx.log: no database, rules or SPEF line")
    if Path(found["wrote"]).resolve() != Path(info["spef"]).resolve():
        raise ReportError(f"rcx.log wrote {found['wrote']}, sta read {info['spef']}")
    results = {corner: corner_results(out, corner, spec, info) for corner in corners}
    Path(md_path).write_text(page(info, results, corners, spec, md_path, rcx, found["read"],
                                  found["rules"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("sta_out", type=Path, help="the folder block/sta.tcl wrote")
    parser.add_argument("page", help="the Markdown page to write, e.g. doc/block-sta.md")
    args = parser.parse_args(argv)
    try:
        build(args.sta_out, args.page)
    except (ReportError, ReadError, OSError, LookupError, AttributeError, ValueError) as err:
        print(f"block/sta_report.py: ERROR: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    print(f"block/sta_report.py: wrote {args.page}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
