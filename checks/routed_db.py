#!/usr/bin/env python3
"""Routed-database check of the proof block (design review R1, R2, R14),
on the text dump that block/db_dump.tcl writes of the routed OpenROAD database.

    python3 checks/routed_db.py DUMP --masters tap fill1 inv_1 ... [--template template/isotap.tcl]

a. Every master named by --masters is placed at least once (R2: filler_placement need not
   place every support cell). Every instance must be placed.
b. VDD, VSS and BIAS are each one net through metal and vias alone (R1, R14). The net's
   conductors are unioned: shapes on the same routing layer join when they overlap or share an
   edge of positive length (a corner alone, or a gap of one dbu, does not join); a via's boxes
   are one conductor, and so are all shapes of one instance pin (the cell joins them: LEF
   semantics, held by each cell's signoff); nothing joins through a cut layer alone, and wells
   and substrate are not in the database. Block-pin boxes are metal and join like wires: the
   kit's stream map (libs.tech/klayout/tech/sg13g2.map) writes DEF pin shapes to the drawing
   layer, so they are metal in the block's GDS. The net must be exactly one piece, holding its
   block pin and every instance pin; and every instance must have a pin on the net, since
   every row cell carries both rails and the bias line.
c. In each row, every point of each cell other than a tie (the template's tap_cell and
   endcap_cell) lies within tap_distance, horizontally, of a tie span in the same row. This is
   the template's own bound: tapcell is given -distance tap_distance and puts a tap every
   2 x tap_distance in a row (every tap_distance in the first and last row), so the middle of
   the widest gap lies tap_distance from the ties' positions and less from their edges. A cell
   past it means a tap was lost or moved; the template check (template/check_template.py)
   holds tap_distance itself against the kit's latch-up rules LU.a and LU.b.

The template is read from template/isotap.tcl (tap_distance, tap_cell, endcap_cell), sourced by
tclsh as every template reader of the project does. Prints one line per finding, then the
summary (instances per master, pieces per net, the worst cell-to-tie distance and where).
Exit 0 clean, 1 on any finding, 2 when the dump or template can't be read: a missing file,
section or end marker, an unparsed line, a count that doesn't add up.
Python 3 standard library only.
"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "template"))
from check_template import DEFAULT_TEMPLATE, TemplateError, read_template  # noqa: E402

FORMAT = ("isotap_db_dump", "1")
NETS = ("VDD", "VSS", "BIAS")
PLACED = ("PLACED", "FIRM", "LOCKED", "FIXED", "COVER")
MAX_LISTED = 4  # stray pieces named per net


class CannotCheck(Exception):
    """The input cannot be checked (exit 2)."""


# ----------------------------------------------------------------------------- reading the dump

class Dump:
    def __init__(self):
        self.dbu = None
        self.block = None
        self.die = None
        self.layers = {}      # name: type
        self.rows = []        # dicts: name, orient, sites, spacing, box
        self.insts = []       # dicts: name, master, status, orient, box
        self.nets = {}        # name: None (no such net) or {id: conductor}


class Conductor:
    """Shapes that are one piece of metal by construction."""

    def __init__(self, kind, label):
        self.kind = kind      # wire, via, bpin, ipin
        self.label = label    # wire: shape type; via: via name; bpin: bterm; ipin: (inst, pin)
        self.shapes = []      # (layer, (x0, y0, x1, y1))


# fields after the record name, for records with a fixed count
FIELDS = {"dbu": 1, "block": 1, "die": 4, "layer": 2, "row": 10, "inst": 8, "net": 1, "nonet": 1,
          "wire": 8, "via": 8, "bpin": 8, "ipin": 9, "endnet": 2, "end": 2}


def _ints(vals, where):
    try:
        return tuple(int(v) for v in vals)
    except ValueError:
        raise CannotCheck(f"{where}: expected integers, got {' '.join(vals)!r}") from None


def _rect(vals, where):
    r = _ints(vals, where)
    if r[0] >= r[2] or r[1] >= r[3]:
        raise CannotCheck(f"{where}: not a rectangle: {' '.join(vals)}")
    return r


def read_dump(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CannotCheck(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as err:
        raise CannotCheck(f"{path}: cannot read: {err}") from None
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines or lines[0].split() != list(FORMAT):
        raise CannotCheck(f"{path}: not an isotap database dump (first line is not "
                          f"'{' '.join(FORMAT)}'; write it with block/db_dump.tcl)")
    d = Dump()
    net = None        # the open net section
    count = 0         # shape lines in it
    ended = False
    for no, line in enumerate(lines[1:], start=2):
        where = f"{path}:{no}"
        if ended:
            raise CannotCheck(f"{where}: line after the end marker")
        f = line.split()
        if not f:
            raise CannotCheck(f"{where}: empty line")
        kind, vals = f[0], f[1:]
        if kind not in FIELDS:
            raise CannotCheck(f"{where}: unparsed line: {line!r}")
        if len(vals) != FIELDS[kind]:
            raise CannotCheck(f"{where}: {kind} takes {FIELDS[kind]} fields, "
                              f"has {len(vals)}: {line!r}")
        if kind in ("wire", "via", "bpin", "ipin"):
            if net is None or vals[0] != net:
                raise CannotCheck(f"{where}: {kind} of {vals[0]} outside its net's section")
            cid = _ints(vals[1:2], where)[0]
            label = (vals[2], vals[3]) if kind == "ipin" else vals[2]
            layer = vals[-5]
            if layer not in d.layers:
                raise CannotCheck(f"{where}: layer {layer} is not among the dump's layers")
            conds = d.nets[net]
            c = conds.get(cid)
            if c is None:
                c = conds[cid] = Conductor(kind, label)
            elif kind == "wire" or c.kind != kind or c.label != label:
                raise CannotCheck(f"{where}: conductor {cid} given twice, or as two things")
            c.shapes.append((layer, _rect(vals[-4:], where)))
            count += 1
            continue
        if net is not None and kind != "endnet":
            raise CannotCheck(f"{where}: net {net}'s section has no endnet before {kind}")
        if kind == "dbu":
            d.dbu = _ints(vals, where)[0]
            if d.dbu <= 0:
                raise CannotCheck(f"{where}: dbu {d.dbu}")
        elif kind == "block":
            d.block = vals[0]
        elif kind == "die":
            d.die = _rect(vals, where)
        elif kind == "layer":
            d.layers[vals[0]] = vals[1]
        elif kind == "row":
            n = _ints(vals[1:3] + vals[4:6], where)
            d.rows.append({"name": vals[0], "orient": vals[3], "sites": n[2], "spacing": n[3],
                           "box": _rect(vals[6:], where)})
        elif kind == "inst":
            d.insts.append({"name": vals[0], "master": vals[1], "status": vals[2],
                            "orient": vals[3], "box": _rect(vals[4:], where)})
        elif kind in ("net", "nonet"):
            if vals[0] in d.nets:
                raise CannotCheck(f"{where}: net {vals[0]} given twice")
            d.nets[vals[0]] = {} if kind == "net" else None
            if kind == "net":
                net, count = vals[0], 0
        elif kind == "endnet":
            if net is None or vals[0] != net:
                raise CannotCheck(f"{where}: endnet {vals[0]} without its net line")
            if _ints(vals[1:], where)[0] != count:
                raise CannotCheck(f"{where}: net {net}: endnet says {vals[1]} shapes, "
                                  f"the section holds {count}")
            net = None
        elif kind == "end":
            if vals[0] != FORMAT[0] or _ints(vals[1:], where)[0] != no - 1:
                raise CannotCheck(f"{where}: end marker {line!r} does not match the "
                                  f"{no - 1} lines before it")
            ended = True
    if not ended:
        raise CannotCheck(f"{path}: no end marker: the dump is truncated")
    for key, what in (("dbu", "dbu"), ("die", "die"), ("block", "block")):
        if getattr(d, key) is None:
            raise CannotCheck(f"{path}: no {what} line")
    if not d.layers:
        raise CannotCheck(f"{path}: no layer lines")
    if not d.rows:
        raise CannotCheck(f"{path}: no row lines")
    missing = [n for n in NETS if n not in d.nets]
    if missing:
        raise CannotCheck(f"{path}: no section for net {', '.join(missing)}")
    return d


# ----------------------------------------------------------------------------- geometry

def joins(a, b):
    """Two rectangles on one layer are one piece of metal: overlap, or a shared edge of
    positive length. A shared corner or any gap is not."""
    ix = min(a[2], b[2]) - max(a[0], b[0])
    iy = min(a[3], b[3]) - max(a[1], b[1])
    return ix >= 0 and iy >= 0 and (ix > 0 or iy > 0)


def pieces(conductors, layers):
    """Conductor ids grouped into pieces of metal: [[id, ...], ...], ordered by first id."""
    parent = {cid: cid for cid in conductors}

    def find(x):
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    by_layer = {}
    for cid, c in conductors.items():
        for layer, r in c.shapes:
            if layers.get(layer) == "ROUTING":  # cut shapes join only within their via
                by_layer.setdefault(layer, []).append((r, cid))
    for shapes in by_layer.values():
        shapes.sort()
        active = []
        for r, cid in shapes:
            active = [(a, aid) for a, aid in active if a[2] >= r[0]]
            for a, aid in active:
                if joins(a, r):
                    ra, rb = find(aid), find(cid)
                    if ra != rb:
                        parent[max(ra, rb)] = min(ra, rb)
            active.append((r, cid))
    groups = {}
    for cid in sorted(conductors):
        groups.setdefault(find(cid), []).append(cid)
    return list(groups.values())


def farthest(a, b, ties):
    """(distance, x) of the point of [a, b] farthest from every span of ties (sorted, merged),
    horizontally; (inf, a) with no tie. The distance to the nearest tie peaks at a gap's
    middle, so the candidates are a, b and the middles of the gaps between them."""
    if not ties:
        return math.inf, a

    def dist(x):
        return min(0 if s <= x <= e else (s - x if x < s else x - e) for s, e in ties)

    cands = [a, b]
    for (_, e), (s, _) in zip(ties, ties[1:]):
        m = (e + s) / 2
        if a < m < b:
            cands.append(m)
    best = (-1, a)
    for x in cands:
        dx = dist(x)
        if dx > best[0]:  # strictly: the first of equal candidates stays
            best = (dx, x)
    return best


def merge(spans):
    out = []
    for s, e in sorted(spans):
        if out and s <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], e))
        else:
            out.append((s, e))
    return out


# ----------------------------------------------------------------------------- the check

def um(v, dbu):
    return f"{v / dbu:.4f}".rstrip("0").rstrip(".")


def span(r, dbu):
    return f"x {um(r[0], dbu)}..{um(r[2], dbu)} y {um(r[1], dbu)}..{um(r[3], dbu)}"


def area(r):
    return (r[2] - r[0]) * (r[3] - r[1])


def bbox(rects):
    rects = list(rects)
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def describe(group, conds, d, pins=True):
    """A piece of a net named by its most telling conductor, with its instance-pin count."""
    dbu = d.dbu
    ipins = [conds[c] for c in group if conds[c].kind == "ipin"]
    wires = [conds[c] for c in group if conds[c].kind == "wire"]
    bpins = [conds[c] for c in group if conds[c].kind == "bpin"]
    if wires:
        w = max(wires, key=lambda c: area(c.shapes[0][1]))  # a wire is one box
        layer, r = w.shapes[0]
        name = {"FOLLOWPIN": "rail", "STRIPE": "strap"}.get(w.label, f"wire ({w.label})")
        if r[2] - r[0] >= r[3] - r[1]:
            text = f"{name} {layer} y={um((r[1] + r[3]) // 2, dbu)} x {um(r[0], dbu)}..{um(r[2], dbu)}"
        else:
            text = f"{name} {layer} x={um((r[0] + r[2]) // 2, dbu)} y {um(r[1], dbu)}..{um(r[3], dbu)}"
    elif bpins:
        layer, r = bpins[0].shapes[0]
        text = f"block pin {bpins[0].label} {layer} {span(r, dbu)}"
    else:
        shapes = [s for c in group for s in conds[c].shapes]
        layers = sorted({s[0] for s in shapes if d.layers.get(s[0]) == "ROUTING"})
        box = bbox(r for _, r in shapes)
        text = f"{'/'.join(layers) or 'cut'} {span(box, dbu)}"
        rows = [row["name"] for row in d.rows
                if row["box"][1] <= box[1] and box[3] <= row["box"][3]]
        if rows:
            text += f" in {rows[0]}"
    if not pins:
        return text
    if ipins:
        text += f" ({len(ipins)} instance pins, e.g. {'/'.join(ipins[0].label)})"
    else:
        text += " (no instance pin)"
    return text


def check_masters(d, masters):
    findings = []
    placed = {}
    for i in d.insts:
        if i["status"] not in PLACED:
            findings.append(f"{i['name']} ({i['master']}): not placed (status {i['status']})")
        else:
            placed[i["master"]] = placed.get(i["master"], 0) + 1
    for m in masters:
        if not placed.get(m):
            findings.append(f"master {m}: no placed instance (R2)")
    return findings, placed


def check_net(d, net):
    """(findings, summary text) of one net."""
    conds = d.nets[net]
    if conds is None:
        return [f"{net}: no such net in the block"], f"{net}: no such net"
    findings = []
    groups = pieces(conds, d.layers)
    n_ip = sum(1 for c in conds.values() if c.kind == "ipin")
    n_bp = sum(1 for c in conds.values() if c.kind == "bpin")
    if n_bp == 0:
        findings.append(f"{net}: no block pin")
    if n_ip == 0:
        findings.append(f"{net}: no instance pin")
    have = {conds[c].label[0] for g in groups for c in g if conds[c].kind == "ipin"}
    for i in d.insts:
        if i["name"] not in have:
            findings.append(f"{net}: {i['name']} ({i['master']}) has no pin on the net")

    def count(g, kind):
        return sum(1 for c in g if conds[c].kind == kind)

    if len(groups) > 1:
        # the largest piece: most instance pins, then a block pin, then the first listed
        main = max(groups, key=lambda g: (count(g, "ipin"), count(g, "bpin") > 0))
        others = [g for g in groups if g is not main]
        # the pieces that strand most instance pins first, then bottom up, left to right
        others.sort(key=lambda g: (-count(g, "ipin"),
                                   bbox(r for c in g for _, r in conds[c].shapes)[1::-1]))
        listed = "; ".join(describe(g, conds, d) for g in others[:MAX_LISTED])
        more = f"; and {len(others) - MAX_LISTED} more" if len(others) > MAX_LISTED else ""
        findings.append(f"{net}: {len(groups)} pieces; the largest, {describe(main, conds, d, False)}, "
                        f"holds {count(main, 'ipin')} "
                        f"of {n_ip} instance pins and {count(main, 'bpin')} of {n_bp} block-pin "
                        f"shapes; others: {listed}{more}")
    kinds = {k: sum(1 for c in conds.values() if c.kind == k) for k in ("wire", "via")}
    summary = (f"{net}: {len(groups)} piece{'s' if len(groups) != 1 else ''} "
               f"({kinds['wire']} wires, {kinds['via']} vias, {n_bp} block-pin shapes, "
               f"{n_ip} instance pins)")
    return findings, summary


def check_ties(d, tpl):
    """(findings, worst) with worst = (distance dbu, x, inst, row name) or None."""
    dbu = d.dbu
    limit_f = tpl["tap_distance"] * dbu
    limit = round(limit_f)
    if abs(limit - limit_f) > 1e-6:
        raise CannotCheck(f"tap_distance {tpl['tap_distance']} um is not a whole number of dbu")
    tie_masters = (tpl["tap_cell"], tpl["endcap_cell"])
    findings = []
    in_row = {r["name"]: [] for r in d.rows}
    for i in d.insts:
        if i["status"] not in PLACED:
            continue
        b = i["box"]
        row = next((r for r in d.rows if r["box"][1] == b[1] and r["box"][3] == b[3]
                    and r["box"][0] <= b[0] and b[2] <= r["box"][2]), None)
        if row is None:
            findings.append(f"{i['name']} ({i['master']}) {span(b, dbu)}: in no row")
        else:
            in_row[row["name"]].append(i)
    worst = None
    for r in d.rows:
        insts = in_row[r["name"]]
        ties = merge((i["box"][0], i["box"][2]) for i in insts if i["master"] in tie_masters)
        cells = [i for i in insts if i["master"] not in tie_masters]
        if cells and not ties:  # one finding for the row, not one a cell
            findings.append(f"{r['name']}: no {' or '.join(tie_masters)} in the row; "
                            f"{len(cells)} cells untied")
        for i in sorted(cells, key=lambda i: i["box"][0]):
            far, x = farthest(i["box"][0], i["box"][2], ties)
            if worst is None or far > worst[0]:
                worst = (far, x, i, r["name"])
            if far > limit and ties:
                findings.append(f"{r['name']}: {i['master']} {i['name']} x {um(i['box'][0], dbu)}.."
                                f"{um(i['box'][2], dbu)} lies up to {um(far, dbu)} um from a tie "
                                f"(at x={um(x, dbu)}); tap_distance {um(limit, dbu)} um")
    return findings, worst


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("dump", help="written by block/db_dump.tcl")
    ap.add_argument("--masters", nargs="+", required=True, help="row masters that must be placed")
    ap.add_argument("--template", default=DEFAULT_TEMPLATE)
    a = ap.parse_args(argv)
    try:
        tpl = read_template(a.template)
        d = read_dump(a.dump)
        findings, placed = check_masters(d, a.masters)
        summaries = []
        for net in NETS:
            f, s = check_net(d, net)
            findings += f
            summaries.append(s)
        f, worst = check_ties(d, tpl)
        findings += f
    except (CannotCheck, TemplateError) as err:
        print(f"routed_db: cannot check: {err}", file=sys.stderr)
        return 2
    for line in findings:
        print(line)
    dbu = d.dbu
    shown = list(a.masters) + sorted(m for m in placed if m not in a.masters)
    print("masters: " + ", ".join(f"{m} {placed.get(m, 0)}" for m in shown)
          + f" ({len(d.insts)} instances in {len(d.rows)} rows)")
    for s in summaries:
        print(s)
    t = Path(a.template).resolve()
    tname = t.relative_to(ROOT) if t.is_relative_to(ROOT) else a.template
    if worst is None:
        print(f"worst cell-to-tie distance: no cell in any row (tap_distance "
              f"{tpl['tap_distance']:g} um, {tname})")
    else:
        far, x, i, row = worst
        far_txt = "no tie" if math.isinf(far) else f"{um(far, dbu)} um"
        print(f"worst cell-to-tie distance {far_txt} (tap_distance {tpl['tap_distance']:g} um, "
              f"{tname}): {i['master']} {i['name']} in {row} at x={um(x, dbu)}")
    print(f"routed_db: {len(findings)} finding{'s' if len(findings) != 1 else ''}"
          if findings else "routed_db: ok")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
