"""docs/block-sta.md from the raw reports of block/rcx.tcl and block/sta.tcl.

    python3 block/sta_report.py STA_OUT docs/block-sta.md

STA_OUT holds what block/sta.tcl wrote (run.txt, CORNER_max_end.rpt, CORNER_max_fine.rpt,
CORNER_min.rpt) and the two logs, rcx.log and sta.log, each ending in its script's DONE line.
Besides the tables, one hand check a corner: two stages of the worst path, their delay and
output slew interpolated here from the Liberty tables at the stage's input slew and load
as sta reported them, against sta's figures. More than 5 % apart exits 1: a factor of 2, a
swapped rise/fall or a wrong corner's Liberty is far outside that, while the effective
capacitance sta takes behind wire resistance is within it.
"""

import hashlib
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = 0.05
ENDPOINTS = 5


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as e:
        raise ReportError(f"cannot read {path}: {e.strerror}") from None


def shown(path):
    """A path as the committed report may show it: no machine paths."""
    p = Path(path)
    if not p.is_absolute():
        p = (ROOT / p)
    p = Path(os.path.normpath(p))
    for var in ("FLOW_HOME", "PDK_ROOT"):
        base = os.environ.get(var)
        if base and p.is_relative_to(Path(base).resolve()):
            return f"${var}/{p.relative_to(Path(base).resolve())}"
    if p.is_relative_to(ROOT):
        return str(p.relative_to(ROOT))
    return f"{p.name} (outside the repository)"


def digest(path):
    h = hashlib.sha256(Path(path).read_bytes()).hexdigest()
    return h[:12]


def run_info(out):
    info = {"liberty": {}}
    for line in read(out / "run.txt").splitlines():
        key, _, val = line.partition(" ")
        if key == "liberty":
            corner, path, name = val.split()
            info["liberty"][corner] = (path, name)
        else:
            info[key] = val
    for key in ("date", "corners", "verilog", "spef", "sta_version", "sta_out", "limits"):
        if key not in info:
            raise ReportError(f"{out}/run.txt: no {key}")
    info["corners"] = info["corners"].split()
    return info


def check_log(path, marker):
    text = read(path)
    if not re.search(rf"^{re.escape(marker)}", text, re.M):
        raise ReportError(f"{path}: no '{marker}' line: the run did not finish")
    return text


# A path report line: numbers, then an edge, a pin and (cell) or (in)/(out)
LINE = re.compile(r"^\s*(?P<nums>(?:-?[0-9.]+\s+)+)(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")


def path_stages(text, src):
    """Stages of the first path of a report_checks -fields {slew capacitance input_pin
    fanout} report: one dict a cell, from its input pin line and its output pin line."""
    lines = []
    for line in text.split("data arrival time")[0].splitlines():
        m = LINE.match(line)
        if not m:
            continue
        nums = [float(x) for x in m["nums"].split()]
        lines.append((nums, m["edge"], m["pin"], m["cell"]))
    if len(lines) < 3:
        raise ReportError(f"{src}: no path lines")
    start = lines[0]
    if start[3] != "in" or len(start[0]) != 5:
        raise ReportError(f"{src}: path does not start at an input port")
    stages = []
    i = 1
    while i < len(lines) - 1:
        inp, outp = lines[i], lines[i + 1]
        if len(inp[0]) != 3 or len(outp[0]) != 5 or inp[3] != outp[3]:
            raise ReportError(f"{src}: cannot pair {inp[2]} with {outp[2]}")
        stages.append({
            "inst": outp[2].split("/")[0], "cell": outp[3],
            "in_pin": inp[2].split("/")[1], "out_pin": outp[2].split("/")[1],
            "in_edge": inp[1], "out_edge": outp[1],
            "in_slew": inp[0][0], "wire": inp[0][1],
            "load": outp[0][1], "out_slew": outp[0][2], "delay": outp[0][3],
            "time": outp[0][4],
        })
        i += 2
    end = lines[-1]
    if end[3] != "out":
        raise ReportError(f"{src}: path does not end at an output port")
    head = dict(re.findall(r"^(Startpoint|Endpoint|Corner): (\S+)", text, re.M))
    arrival = re.search(r"^\s*(-?[0-9.]+)\s+data arrival time", text, re.M)
    if not arrival:
        raise ReportError(f"{src}: no data arrival time")
    return {"start": start, "end": end, "stages": stages, "head": head,
            "arrival": float(arrival.group(1))}


def endpoints(text, src):
    rows = re.findall(r"^(\S+) \((output|input)\)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)", text, re.M)
    if not rows:
        raise ReportError(f"{src}: no endpoints")
    return [(name, float(req), float(act), float(slack)) for name, _, req, act, slack in rows]


# --- Liberty tables, read here, apart from sta ---------------------------------------------

def liberty_table(lib_text, cell, out_pin, related, table):
    """index_1 (input slew), index_2 (load) and values of one timing table."""
    m = re.search(rf"\bcell \({re.escape(cell)}\) \{{", lib_text)
    if not m:
        raise ReportError(f"Liberty: no cell {cell}")
    body = lib_text[m.end():]
    nxt = re.search(r"\n  cell \(", body)
    body = body[:nxt.start()] if nxt else body
    m = re.search(rf"\bpin \({re.escape(out_pin)}\) \{{", body)
    if not m:
        raise ReportError(f"Liberty: {cell} has no pin {out_pin}")
    body = body[m.end():]
    for t in re.finditer(r"timing \(\) \{(.*?)\n      \}", body, re.S):
        if not re.search(rf'related_pin : "{re.escape(related)}"', t.group(1)):
            continue
        g = re.search(rf"\b{table} \(\w+\) \{{(.*?)\}}", t.group(1), re.S)
        if not g:
            break
        idx1 = [float(x) for x in re.search(r'index_1 \("([^"]+)"\)', g.group(1)).group(1).split(",")]
        idx2 = [float(x) for x in re.search(r'index_2 \("([^"]+)"\)', g.group(1)).group(1).split(",")]
        rows = re.findall(r'"([^"]+)"', g.group(1).split("values")[1])
        vals = [[float(x) for x in r.split(",")] for r in rows]
        if len(vals) != len(idx1) or any(len(r) != len(idx2) for r in vals):
            raise ReportError(f"Liberty: {cell} {table} is not {len(idx1)} x {len(idx2)}")
        return idx1, idx2, vals
    raise ReportError(f"Liberty: {cell}/{out_pin} has no {table} from {related}")


def bracket(axis, x):
    """Lower index of the axis interval that holds x (the end ones extrapolate)."""
    for i in range(len(axis) - 2):
        if x < axis[i + 1]:
            return i
    return len(axis) - 2


def interpolate(idx1, idx2, vals, x1, x2):
    i, j = bracket(idx1, x1), bracket(idx2, x2)
    t = (x1 - idx1[i]) / (idx1[i + 1] - idx1[i])
    u = (x2 - idx2[j]) / (idx2[j + 1] - idx2[j])
    v00, v01 = vals[i][j], vals[i][j + 1]
    v10, v11 = vals[i + 1][j], vals[i + 1][j + 1]
    value = (1 - t) * (1 - u) * v00 + (1 - t) * u * v01 + t * (1 - u) * v10 + t * u * v11
    corners = {"slews": (idx1[i], idx1[i + 1]), "loads": (idx2[j], idx2[j + 1]),
               "values": (v00, v01, v10, v11)}
    return value, corners


def hand_check(lib_text, stage):
    rise = stage["out_edge"] == "^"
    rows = []
    for what, table, sta_value in (
            ("delay", "cell_rise" if rise else "cell_fall", stage["delay"]),
            ("slew", "rise_transition" if rise else "fall_transition", stage["out_slew"])):
        idx1, idx2, vals = liberty_table(lib_text, stage["cell"], stage["out_pin"],
                                         stage["in_pin"], table)
        value, around = interpolate(idx1, idx2, vals, stage["in_slew"], stage["load"])
        rows.append({"what": what, "table": table, "hand": value, "sta": sta_value,
                     "diff": (sta_value - value) / value, "around": around})
    return rows


# --- the document ---------------------------------------------------------------------------

def git_state():
    def git(*args):
        r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if r.returncode != 0:
            raise ReportError(f"git {' '.join(args)}: {r.stderr.strip()}")
        return r.stdout.rstrip("\n")
    head = git("rev-parse", "--short=12", "HEAD")
    # The sources of this run: the scripts, the Liberty, the corners, the block's views
    dirty = [line[3:] for line in git("status", "--porcelain", "--untracked-files=all", "--",
                                      "block", "lib", "lef", "signoff", "char", "template")
             .splitlines()]
    if not dirty:
        return f"commit {head}"
    shown_files = ", ".join(dirty[:8]) + (f" and {len(dirty) - 8} more" if len(dirty) > 8 else "")
    return f"commit {head} with a work tree that differs in {shown_files}"


def spec_corners(limits):
    with open(limits, "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def fmt(x, d=3):
    return f"{x:.{d}f}"


def build(out, md_path):
    info = run_info(out)
    check_log(out / "sta.log", "block/sta.tcl: DONE")
    corners = info["corners"]
    limits = Path(info.get("limits", ROOT / "signoff" / "isotap.limits.toml"))
    spec = spec_corners(limits)
    no_spef = info["spef"].startswith("none")
    rcx = None
    if not no_spef:
        rcx = check_log(out / "rcx.log", "block/rcx.tcl: DONE")
    elif (out / "rcx.log").exists():
        rcx = read(out / "rcx.log")

    db = rules = None
    if not no_spef:
        m = re.search(r"^block/rcx.tcl: read (\S+), (\d+) routed", rcx, re.M)
        r = re.search(r"^block/rcx.tcl: rules (\S+)", rcx, re.M)
        w = re.search(r"^block/rcx.tcl: wrote (\S+)", rcx, re.M)
        if not m or not r or not w:
            raise ReportError("rcx.log: no database, rules or SPEF line")
        if Path(w.group(1)).resolve() != Path(info["spef"]).resolve():
            raise ReportError(f"rcx.log wrote {w.group(1)}, sta read {info['spef']}")
        db, rules = m.group(1).rstrip(","), r
    res = {}
    for c in corners:
        if c not in spec:
            raise ReportError(f"corner {c} is not in {limits}")
        lib_path, lib_name = info["liberty"][c]
        lib_text = read(lib_path)
        # The Liberty must be the corner's: its nominal voltage and temperature
        v = float(re.search(r"nom_voltage : ([0-9.]+)", lib_text).group(1))
        t = float(re.search(r"nom_temperature : ([-0-9.]+)", lib_text).group(1))
        if abs(v - spec[c]["vdd"]) > 1e-9 or abs(t - spec[c]["temp"]) > 1e-9:
            raise ReportError(f"{lib_path}: {v} V {t} C, corner {c} is "
                              f"{spec[c]['vdd']} V {spec[c]['temp']} C")
        fine = path_stages(read(out / f"{c}_max_fine.rpt"), f"{c}_max_fine.rpt")
        if fine["head"].get("Corner") != c:
            raise ReportError(f"{c}_max_fine.rpt reports corner {fine['head'].get('Corner')}")
        ends = endpoints(read(out / f"{c}_max_end.rpt"), f"{c}_max_end.rpt")
        mins = path_stages(read(out / f"{c}_min.rpt"), f"{c}_min.rpt")
        if abs(ends[0][2] - fine["arrival"]) > 0.0015:
            raise ReportError(f"{c}: worst endpoint {ends[0][2]} ns, worst path {fine['arrival']} ns")
        # The input transition is the constraint's
        in_slew = float(info["input_transition"].split()[0])
        if abs(fine["start"][0][2] - in_slew) > 1e-4:
            raise ReportError(f"{c}: input slew {fine['start'][0][2]}, constraint {in_slew}")
        stages = fine["stages"]
        picked = [("a", stages[-1], "last stage, driving the output port"),
                  ("b", stages[0], "first stage, from the input port")]
        checks = []
        for tag, st, why in picked:
            for row in hand_check(lib_text, st):
                if abs(row["diff"]) > TOLERANCE:
                    raise ReportError(
                        f"{c} {st['inst']} {row['what']}: sta {row['sta']:.5f} ns, Liberty "
                        f"{row['table']} {row['hand']:.5f} ns ({100 * row['diff']:+.1f} %)")
                checks.append((tag, st, why, row))
        res[c] = {"lib": (lib_path, lib_name, v, t), "path": fine, "ends": ends,
                  "min": mins, "checks": checks}

    tt, ss = res[corners[0]]["path"]["arrival"], res[corners[-1]]["path"]["arrival"]

    L = []
    L.append("<!-- Generated by block/sta_report.py from the reports of block/rcx.tcl and "
             "block/sta.tcl; do not edit. -->")
    L.append("# Static timing of the proof block")
    L.append("")
    L.append("OpenSTA times the routed proof block with our Liberty, "
             "one scene a corner of the specification. The block is chains of buf_2 and inv_1, "
             "24 stages from each input a0..a7 to its output y0..y7; the worst arrival is the "
             "figure.")
    L.append("")
    L.append("## Run")
    L.append("")
    L.append(f"- Date: {info['date']}; sources: {git_state()}.")
    L.append("- Commands, from the repository root:")
    L.append("")
    L.append("```")
    if not no_spef:
        L.append(f"DB_IN={shown(db)} SPEF_OUT={shown(info['spef'])} \\")
        L.append("  openroad -no_init -exit block/rcx.tcl")
    L.append(f"VERILOG_IN={shown(info['verilog'])} SPEF_IN="
             f"{'none' if no_spef else shown(info['spef'])} STA_OUT={shown(info['sta_out'])} \\")
    L.append("  sta -no_init -no_splash -exit block/sta.tcl")
    L.append(f"python3 block/sta_report.py {shown(info['sta_out'])} {shown(md_path)}")
    L.append("```")
    L.append("")
    L.append("| input | file | sha256 (12) |")
    L.append("|---|---|---|")
    if not no_spef:
        L.append(f"| routed database (OpenRCX) | {shown(db)} | {digest(db) if Path(db).exists() else 'gone'} |")
        L.append(f"| extraction rules | {shown(rules.group(1))} | {digest(rules.group(1))} |")
    L.append(f"| routed netlist | {shown(info['verilog'])} | {digest(info['verilog'])} |")
    if no_spef:
        L.append("| parasitics | none | - |")
    else:
        L.append(f"| parasitics (SPEF) | {shown(info['spef'])} | {digest(info['spef'])} |")
    for c in corners:
        p = res[c]["lib"][0]
        L.append(f"| Liberty {c} | {shown(p)} | {digest(p)} |")
    L.append("")
    L.append(f"OpenSTA {info['sta_version']}; {info.get('instances', '?')} instances "
             "(with taps, row ends and fillers).")
    L.append("")
    L.append("## Corners, parasitics and constraints")
    L.append("")
    L.append(f"Corners from {shown(limits)}; each Liberty's nominal voltage and temperature "
             "are checked against them.")
    L.append("")
    L.append("| corner | Liberty | VDD (V) | T (C) | wires: specification | wires: this run |")
    L.append("|---|---|---|---|---|---|")
    for c in corners:
        _, name, v, t = res[c]["lib"]
        want = ", ".join(f"{k} {spec[c][k]}" for k in ("res", "cap") if k in spec[c]) or "not stated"
        used = "none" if no_spef else "typical"
        L.append(f"| {c} | {name} | {v:g} | {t:g} | {want} | {used} |")
    L.append("")
    if no_spef:
        L.append("**No parasitics: this run has no SPEF.** Delays see only the pin "
                 "capacitances and the output loads, no wire resistance or capacitance; "
                 "every figure below is optimistic by the wires.")
        if rcx:
            tail = "\n".join(rcx.strip().splitlines()[-8:])
            L.append("")
            L.append("What OpenRCX printed:")
            L.append("")
            L.append("```")
            L.append(tail)
            L.append("```")
    else:
        m = re.search(r"Extract (\d+) nets, (\d+) rsegs, (\d+) caps, (\d+) ccs", rcx)
        L.append("Parasitics: OpenRCX (`extract_parasitics`) with the kit's own rules "
                 "(libs.tech/librelane/openrcx/IHP_rcx_patterns.rules)"
                 + (f" ({m.group(1)} nets, {m.group(2)} resistors, {m.group(3)} grounded and "
                    f"{m.group(4)} coupling capacitors; coupling under 0.1 fF grounded)" if m else "")
                 + ". The rules are the typical interconnect: their wire resistances are the "
                 "RPSQ of the kit's sg13g2_typ.itf over the minimum width, and the kit's "
                 "LibreLane configuration uses the same file as its nominal rule set. Its max "
                 "and min files are commented out there as untried, so **ss_hot has typical "
                 "wires, not the specification's "
                 "wcs**; one SPEF serves both scenes. VDD, VSS and BIAS are special nets with "
                 "no cell pin in the Liberty and carry neither parasitics nor timing.")
    L.append("")
    L.append("| constraint | value | why |")
    L.append("|---|---|---|")
    L.append(f"| clock | virtual `vclk`, {info['clock'].split('period ')[1].split(',')[0]} | "
             "the block is combinational; the period only sets the slack |")
    L.append("| input and output delay | 0 | arrival at an output is the path's own delay |")
    L.append(f"| input transition | {info['input_transition']} | every signal input |")
    L.append(f"| output load | {info['output_load']} (10 fF) | every signal output, "
             "on top of the wire |")
    L.append("| hi0..7, lo0..7 | no timed path | tiehi and tielo have no input arc: "
             "constants |")
    L.append("")
    L.append("## Worst arrivals")
    L.append("")
    L.append(f"Worst arrival: {corners[0]} {fmt(tt)} ns, {corners[-1]} {fmt(ss)} ns "
             f"({ss / tt:.2f} x).")
    L.append("")
    L.append(f"The worst {ENDPOINTS} endpoints (max, setup):")
    L.append("")
    L.append("| rank | " + " | ".join(f"{c} endpoint | {c} arrival (ns)" for c in corners) + " |")
    L.append("|---|" + "---|---:|" * len(corners))
    for k in range(ENDPOINTS):
        cells = []
        for c in corners:
            e = res[c]["ends"]
            cells += [e[k][0], fmt(e[k][2])] if k < len(e) else ["", ""]
        L.append(f"| {k + 1} | " + " | ".join(cells) + " |")
    L.append("")
    L.append("Shortest path (min, hold): " + "; ".join(
        f"{c} {res[c]['min']['head']['Startpoint']} to {res[c]['min']['head']['Endpoint']} "
        f"{fmt(res[c]['min']['arrival'])} ns" for c in corners) + ".")
    L.append("")
    for c in corners:
        p = res[c]["path"]
        L.append(f"### Worst path at {c}: {p['head']['Startpoint']} to {p['head']['Endpoint']}, "
                 f"{fmt(p['arrival'])} ns")
        L.append("")
        L.append("Slew at the input pin, load (pins and wire) and slew at the output pin, the "
                 "cell's delay, and the wire's delay into the cell.")
        L.append("")
        L.append("| stage | cell | in | in slew (ns) | wire (ns) | out | load (pF) | "
                 "out slew (ns) | delay (ns) | arrival (ns) |")
        L.append("|---|---|---|---:|---:|---|---:|---:|---:|---:|")
        for st in p["stages"]:
            L.append(f"| {st['inst']} | {st['cell']} | {st['in_pin']} {st['in_edge']} | "
                     f"{fmt(st['in_slew'])} | {fmt(st['wire'])} | {st['out_pin']} "
                     f"{st['out_edge']} | {fmt(st['load'], 4)} | {fmt(st['out_slew'])} | "
                     f"{fmt(st['delay'])} | {fmt(st['time'])} |")
        L.append(f"| {p['end'][2]} | port | | {fmt(p['end'][0][0])} | {fmt(p['end'][0][1])} "
                 f"| | | | | {fmt(p['end'][0][2])} |")
        L.append("")
        L.append("")
    L.append("## Hand check against the Liberty tables")
    L.append("")
    L.append("Two stages of each worst path: the Liberty table of the stage's output edge, "
             "read by this script from the Liberty file (not through sta), bilinear between "
             "the four grid points around the stage's input slew and total load as sta "
             "reported them (0.01 ps). sta takes the delay at an effective capacitance a "
             "little under the total when wire resistance shields part of the net, so it may "
             f"sit slightly below; more than {TOLERANCE:.0%} apart fails the report.")
    L.append("")
    L.append("| check | corner | stage | table | in slew (ns) | load (pF) | grid slews | "
             "grid loads | grid values | hand (ns) | sta (ns) | sta - hand |")
    L.append("|---|---|---|---|---:|---:|---|---|---|---:|---:|---:|")
    for c in corners:
        for tag, st, why, row in res[c]["checks"]:
            a = row["around"]
            L.append(
                f"| {c}-{tag} {row['what']} | {c} | {st['inst']} {st['cell']} "
                f"{st['in_pin']}{st['in_edge']} to {st['out_pin']}{st['out_edge']} ({why}) | "
                f"{row['table']} | {st['in_slew']:.5f} | {st['load']:.5f} | "
                f"{a['slews'][0]:g}, {a['slews'][1]:g} | {a['loads'][0]:g}, {a['loads'][1]:g} | "
                + ", ".join(f"{x:.5g}" for x in a["values"])
                + f" | {row['hand']:.5f} | {row['sta']:.5f} | {100 * row['diff']:+.1f} % |")
    L.append("")
    L.append("Grid values in the order (slew 1, load 1), (slew 1, load 2), (slew 2, load 1), "
             "(slew 2, load 2).")
    L.append("")
    Path(md_path).write_text("\n".join(wrap(L)) + "\n")


def wrap(lines, width=92):
    """Prose at the width of the other docs; tables, code and headings as they are."""
    out, code = [], False
    for line in lines:
        if line.startswith("```"):
            code = not code
        if code or line.startswith(("```", "|", "#", "<!--")) or len(line) <= width:
            out.append(line)
        else:
            lead = "  " if line.startswith("- ") else ""
            out.extend(textwrap.wrap(line, width, subsequent_indent=lead,
                                     break_on_hyphens=False))
    return out


def main(argv):
    if len(argv) != 3:
        print("usage: python3 block/sta_report.py STA_OUT OUT.md", file=sys.stderr)
        return 2
    try:
        build(Path(argv[1]), argv[2])
    except (ReportError, KeyError, AttributeError, ValueError) as e:
        print(f"block/sta_report.py: ERROR: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print(f"block/sta_report.py: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
