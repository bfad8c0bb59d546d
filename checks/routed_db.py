#!/usr/bin/env python3
# ==========================================================================
# routed_db.py   Supply and bias nets of the routed block
# ==========================================================================

import argparse
import sys
from pathlib import Path
from types import SimpleNamespace

# Check each net's metal here: signoff does not judge it for a cell library. "Each such
# net is in one piece and can be fed from outside" is the grid check of its block kind
# alone (`signoff help checks`), and its lvs takes a row cell's rails as "ports in
# labelled pieces that the level above joins" (`signoff help drawn`).

# --- Dump format ----------------------------------------------------------
FORMAT     = ("isotap_db_dump", "2")
NETS       = ("VDD", "VSS", "BIAS")
MAX_LISTED = 4                  # stray pieces named per net

# Fields after the record name
FIELDS = {"dbu": 1, "layer": 2, "row": 5, "inst": 2, "net": 1, "nonet": 1,
          "wire": 8, "via": 8, "bpin": 8, "ipin": 9, "endnet": 2, "end": 2}


class CannotCheck(Exception):
    """The input cannot be checked (exit 2)."""


# --- Reading the dump -----------------------------------------------------
class Conductor:
    """Shapes that are one piece of metal by construction."""

    def __init__(self, kind, label):
        self.kind   = kind      # wire, via, bpin, ipin
        self.label  = label     # shape type, via or terminal name; ipin: (inst, pin)
        self.shapes = []        # (layer, (x0, y0, x1, y1))


def integers(values, where):
    try:
        return tuple(int(v) for v in values)
    except ValueError:
        raise CannotCheck(f"{where}: expected integers, got {' '.join(values)!r}") from None


def rectangle(values, where):
    r = integers(values, where)
    if r[0] >= r[2] or r[1] >= r[3]:
        raise CannotCheck(f"{where}: not a rectangle: {' '.join(values)}")
    return r


def add_shape(dump, net, kind, values, where):
    if net is None or values[0] != net:
        raise CannotCheck(f"{where}: {kind} of {values[0]} outside its net's section")
    number = integers(values[1:2], where)[0]
    label = (values[2], values[3]) if kind == "ipin" else values[2]
    layer = values[-5]
    if layer not in dump.layers:
        raise CannotCheck(f"{where}: layer {layer} is not among the dump's layers")
    conductors = dump.nets[net]
    c = conductors.get(number)
    if c is None:
        c = conductors[number] = Conductor(kind, label)
    elif kind == "wire" or c.kind != kind or c.label != label:
        raise CannotCheck(f"{where}: conductor {number} given twice, or as two things")
    c.shapes.append((layer, rectangle(values[-4:], where)))


def read_dump(path):
    # Read the lines
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CannotCheck(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as err:
        raise CannotCheck(f"{path}: cannot read: {err}") from None
    lines = text.splitlines()
    if not lines or lines[0].split() != list(FORMAT):
        raise CannotCheck(f"{path}: not an isotap database dump (first line is not "
                          f"'{' '.join(FORMAT)}'; write it with block/db_dump.tcl)")
    # Parsed dump
    d = SimpleNamespace(dbu=None, layers={}, rows=[], insts=[], nets={})
    net, count, ended = None, 0, False      # open net, shapes, ended
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if ended:
            raise CannotCheck(f"{where}: line after the end marker")
        fields = line.split()
        if not fields:
            raise CannotCheck(f"{where}: empty line")
        kind, values = fields[0], fields[1:]
        if kind not in FIELDS:
            raise CannotCheck(f"{where}: unparsed line: {line!r}")
        if len(values) != FIELDS[kind]:
            raise CannotCheck(f"{where}: {kind} takes {FIELDS[kind]} fields, "
                              f"has {len(values)}: {line!r}")
        if kind in ("wire", "via", "bpin", "ipin"):
            add_shape(d, net, kind, values, where)
            count += 1
        elif net is not None and kind != "endnet":
            raise CannotCheck(f"{where}: net {net}'s section has no endnet before {kind}")
        elif kind == "dbu":
            d.dbu = integers(values, where)[0]
            if d.dbu <= 0:
                raise CannotCheck(f"{where}: dbu {d.dbu}")
        elif kind == "layer":
            d.layers[values[0]] = values[1]
        elif kind == "row":
            d.rows.append({"name": values[0], "box": rectangle(values[1:], where)})
        elif kind == "inst":
            d.insts.append({"name": values[0], "master": values[1]})
        elif kind in ("net", "nonet"):
            if values[0] in d.nets:
                raise CannotCheck(f"{where}: net {values[0]} given twice")
            d.nets[values[0]] = {} if kind == "net" else None
            if kind == "net":
                net, count = values[0], 0
        elif kind == "endnet":
            if net is None or values[0] != net:
                raise CannotCheck(f"{where}: endnet {values[0]} without its net line")
            if integers(values[1:], where)[0] != count:
                raise CannotCheck(f"{where}: net {net}: endnet says {values[1]} shapes, "
                                  f"the section holds {count}")
            net = None
        else:
            if values[0] != FORMAT[0] or integers(values[1:], where)[0] != number - 1:
                raise CannotCheck(f"{where}: end marker {line!r} does not match the "
                                  f"{number - 1} lines before it")
            ended = True
    if not ended:
        raise CannotCheck(f"{path}: no end marker: the dump is truncated")
    # Required records
    missing = [f"{what} line" for what, have in (("dbu", d.dbu), ("layer", d.layers),
                                                 ("row", d.rows), ("inst", d.insts)) if not have]
    missing += [f"section for net {n}" for n in NETS if n not in d.nets]
    if missing:
        raise CannotCheck(f"{path}: no {', no '.join(missing)}")
    return d


# --- Geometry -------------------------------------------------------------
def joins(a, b):
    """Overlap, or a shared edge of positive length; a shared corner or a gap is not."""
    ix, iy = min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])
    return ix >= 0 and iy >= 0 and (ix > 0 or iy > 0)


def pieces(conductors, layers):
    """Conductor ids grouped into pieces of metal, ordered by first id."""
    parent = {number: number for number in conductors}

    def find(x):
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    # Join cut shapes only within their own via. Join block-pin boxes like wires: the kit's
    # stream map (libs.tech/klayout/tech/sg13g2.map) writes them to the drawing layer.
    by_layer = {}
    for number, c in conductors.items():
        for layer, r in c.shapes:
            if layers.get(layer) == "ROUTING":
                by_layer.setdefault(layer, []).append((r, number))
    # Sweep each layer by x
    for shapes in by_layer.values():
        shapes.sort()
        active = []
        for r, number in shapes:
            active = [(a, other) for a, other in active if a[2] >= r[0]]
            for a, other in active:
                if joins(a, r):
                    ra, rb = find(other), find(number)
                    if ra != rb:
                        parent[max(ra, rb)] = min(ra, rb)
            active.append((r, number))
    groups = {}
    for number in sorted(conductors):
        groups.setdefault(find(number), []).append(number)
    return list(groups.values())


# --- Findings -------------------------------------------------------------
def um(value, dbu):
    return f"{value / dbu:.4f}".rstrip("0").rstrip(".")


def span(r, dbu):
    return f"x {um(r[0], dbu)}..{um(r[2], dbu)} y {um(r[1], dbu)}..{um(r[3], dbu)}"


def area(r):
    return (r[2] - r[0]) * (r[3] - r[1])


def bounding_box(rects):
    rects = list(rects)
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def describe(group, conductors, d, pins=True):
    """A piece named by its most telling conductor, with its instance-pin count."""
    dbu = d.dbu
    members = [conductors[c] for c in group]
    ipins = [c for c in members if c.kind == "ipin"]
    wires = [c for c in members if c.kind == "wire"]
    bpins = [c for c in members if c.kind == "bpin"]
    if wires:
        # Largest wire (one box each)
        wire = max(wires, key=lambda c: area(c.shapes[0][1]))
        layer, r = wire.shapes[0]
        name = {"FOLLOWPIN": "rail", "STRIPE": "strap"}.get(wire.label, f"wire ({wire.label})")
        x0, y0, x1, y1 = (um(v, dbu) for v in r)
        if r[2] - r[0] >= r[3] - r[1]:
            text = f"{name} {layer} y={um((r[1] + r[3]) // 2, dbu)} x {x0}..{x1}"
        else:
            text = f"{name} {layer} x={um((r[0] + r[2]) // 2, dbu)} y {y0}..{y1}"
    elif bpins:
        layer, r = bpins[0].shapes[0]
        text = f"block pin {bpins[0].label} {layer} {span(r, dbu)}"
    else:
        shapes = [s for c in members for s in c.shapes]
        metals = sorted({s[0] for s in shapes if d.layers.get(s[0]) == "ROUTING"})
        box = bounding_box(r for _, r in shapes)
        text = f"{'/'.join(metals) or 'cut'} {span(box, dbu)}"
        rows = [row["name"] for row in d.rows
                if row["box"][1] <= box[1] and box[3] <= row["box"][3]]
        if rows:
            text += f" in {rows[0]}"
    if not pins:
        return text
    if ipins:
        return text + f" ({len(ipins)} instance pins, e.g. {'/'.join(ipins[0].label)})"
    return text + " (no instance pin)"


def check_net(d, net):
    """(findings, summary line) of one net."""
    conductors = d.nets[net]
    if conductors is None:
        return [f"{net}: no such net in the block"], f"{net}: no such net"

    def count(group, kind):
        return sum(1 for c in group if conductors[c].kind == kind)

    # Pieces and pin counts
    groups = pieces(conductors, d.layers)
    every = list(conductors)
    ipins, bpins = count(every, "ipin"), count(every, "bpin")
    findings = [f"{net}: no {what}" for what, n in (("block pin", bpins), ("instance pin", ipins))
                if n == 0]
    # Require a pin of every instance: each row cell carries both rails and the bias line
    have = {c.label[0] for c in conductors.values() if c.kind == "ipin"}
    for i in d.insts:
        if i["name"] not in have:
            findings.append(f"{net}: {i['name']} ({i['master']}) has no pin on the net")
    if len(groups) > 1:
        # Largest piece by pins
        main = max(groups, key=lambda g: (count(g, "ipin"), count(g, "bpin") > 0))
        # Order the others by stranded pins, most first, then bottom up, left to right
        others = sorted((g for g in groups if g is not main), key=lambda g: (
            -count(g, "ipin"), bounding_box(r for c in g for _, r in conductors[c].shapes)[1::-1]))
        listed = "; ".join(describe(g, conductors, d) for g in others[:MAX_LISTED])
        more = f"; and {len(others) - MAX_LISTED} more" if len(others) > MAX_LISTED else ""
        findings.append(f"{net}: {len(groups)} pieces; the largest, "
                        f"{describe(main, conductors, d, False)}, holds {count(main, 'ipin')} "
                        f"of {ipins} instance pins and {count(main, 'bpin')} of {bpins} "
                        f"block-pin shapes; others: {listed}{more}")
    # Summary line
    summary = (f"{net}: {len(groups)} piece{'s' if len(groups) != 1 else ''} "
               f"({count(every, 'wire')} wires, {count(every, 'via')} vias, "
               f"{bpins} block-pin shapes, {ipins} instance pins)")
    return findings, summary


# --- Command line ---------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Each of VDD, VSS and BIAS in the routed block is one piece through metal "
                    "and vias alone, holding its block pin and a pin of every instance.",
        epilog="Exit 0 clean, 1 on any finding, 2 when the dump can't be read.")
    parser.add_argument("dump", help="written by block/db_dump.tcl")
    args = parser.parse_args(argv)
    try:
        d = read_dump(args.dump)
        results = [check_net(d, net) for net in NETS]
    except CannotCheck as err:
        print(f"routed_db: cannot check: {err}", file=sys.stderr)
        return 2
    findings = [line for found, _ in results for line in found]
    summary = [f"instances: {len(d.insts)} in {len(d.rows)} rows"] + [s for _, s in results]
    print("\n".join(findings + summary))
    print(f"routed_db: {len(findings)} finding{'s' if len(findings) != 1 else ''}"
          if findings else "routed_db: ok")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
