#!/usr/bin/env python3
"""Check each row cell's rails, bias line, pSD bands and NWell against template/isotap.tcl.

    python3 checks/template_cells.py [--template template/isotap.tcl] GDS [GDS ...]

Each GDS is read with KLayout's Python module (the interpreter that runs this must have
klayout.db); its top cell must be named as the file's stem. Every number comes from a file:
template lengths from the template (read by tclsh through template/check_template.py), the
grid from the kit's rule values, the layer numbers from the kit's KLayout layer properties.
All geometry is compared in the GDS's database units (integers).

Rules, for a cell of width w (its boundary's) and the template's row_h:
  boundary  one prBoundary.boundary rectangle, origin 0,0, height row_h, width a whole
            positive number of site_w
  bands     VSS and VDD rail (Metal1), bias line (Metal2), pSD VSS and PMOS band (pSD):
            the merged layer covers the template rectangle x 0..w; in the one-grid-step strip
            outside each long edge it does not cover the full cell width at any height
            (a device's shape beside a band never spans the whole cell); no Metal1 at all
            outside the rails' outer edges, where the flipped neighbour row's cells lie;
            no Metal1 or Metal2 past the cell's left or right side
  NWell     the merged NWell is exactly x -nwell_x_ext..w+nwell_x_ext, y nwell_y0..nwell_y1
Prints one line per failure (cell, feature, edge and amount) and one ok line per clean cell.
Exit 0: all clean; 1: a rule failed; 2: the check could not run (file, GDS, top cell,
template key, kit file or klayout module missing or unreadable).
"""

import argparse
import os
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "template"))
# One template and kit reader for the whole project.
from check_template import (KitError, TemplateError, kit_root, read_rules,  # noqa: E402
                            read_template)

DEFAULT_TEMPLATE = ROOT / "template" / "isotap.tcl"
LYP = "libs.tech/klayout/tech/sg13g2.lyp"

# Layer names as the kit's layer properties spell them. Drawing datatypes only: the pin
# datatypes are labels over the drawn metal, not mask shapes. Magic writes the cell boundary
# on prBoundary's boundary datatype.
LAYERS = {
    "NWell": "NWell.drawing",
    "pSD": "pSD.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "prBoundary": "prBoundary.boundary",
}

TEMPLATE_KEYS = ("row_h", "site_w", "rail_w", "bias_w", "bias_y", "nwell_y0", "nwell_y1",
                 "nwell_x_ext", "psd_vss_y0", "psd_vss_y1", "psd_p_y0", "psd_p_y1")


class CannotCheck(Exception):
    """The check cannot run on this input (exit 2)."""


# ----------------------------------------------------------------------------- inputs

def read_layers(root=None, names=None):
    """{key: (GDS layer, datatype)} from the kit's KLayout layer properties file, for each
    key: kit layer name of names (default LAYERS); checks/tie_contacts.py reads its own set."""
    names = LAYERS if names is None else names
    path = os.path.join(root or kit_root(), LYP)
    try:
        tree = ET.parse(path)
    except FileNotFoundError:
        raise KitError(f"{path}: layer properties file not found") from None
    except (OSError, ET.ParseError) as err:
        raise KitError(f"{path}: cannot read: {err}") from None
    found = {}
    for prop in tree.getroot().iter("properties"):
        name = (prop.findtext("name") or "").strip()
        m = re.match(r"\s*(\d+)/(\d+)", prop.findtext("source") or "")
        if name and m:
            found.setdefault(name, set()).add((int(m.group(1)), int(m.group(2))))
    layers = {}
    for key, name in names.items():
        if len(found.get(name, ())) != 1:
            raise KitError(f"{path}: expected one layer {name}, found {len(found.get(name, ()))}")
        layers[key] = next(iter(found[name]))
    return layers


def to_dbu(value, dbu, what):
    """A length in um as a whole number of database units; anything else cannot be compared."""
    n = value / dbu
    if abs(n - round(n)) > 1e-6:
        raise CannotCheck(f"{what} = {value} um is not a whole number of database units ({dbu} um)")
    return int(round(n))


def template_dbu(tpl, dbu):
    out = {}
    for key in TEMPLATE_KEYS:
        value = tpl.get(key)
        if not isinstance(value, float):
            raise CannotCheck(f"template key {key} missing or not a number")
        out[key] = to_dbu(value, dbu, f"template key {key}")
    return out


def load_cell(path):
    """(layout, top cell) of a GDS whose top cell is named as the file stem."""
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise CannotCheck("file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise CannotCheck(f"cannot read as GDS: {str(err).splitlines()[0]}") from None
    name = path.stem
    tops = [c.name for c in layout.top_cells()]
    if name not in tops:
        raise CannotCheck(f"no top cell named {name} (top cells: {', '.join(tops) or 'none'})")
    return layout, layout.cell(name)


# ----------------------------------------------------------------------------- geometry

def y_gaps(uncovered, lo, hi):
    """Y ranges in lo..hi not reached by any piece of `uncovered`: there the layer spans the
    whole window width. A merged piece is connected, so its y reach is its bbox's."""
    spans = sorted((max(lo, p.bbox().bottom), min(hi, p.bbox().top)) for p in uncovered.each())
    gaps, y = [], lo
    for a, b in spans:
        if a > y:
            gaps.append((y, a))
        y = max(y, b)
    if y < hi:
        gaps.append((y, hi))
    return gaps


class CellCheck:
    def __init__(self, layout, cell, layers, tpl_um, grid_um):
        import klayout.db as db
        self.db = db
        self.cell = cell
        self.dbu = layout.dbu
        self.t = template_dbu(tpl_um, self.dbu)
        self.g = to_dbu(grid_um, self.dbu, "kit grid")
        if self.g <= 0:
            raise CannotCheck(f"kit grid {grid_um} um is not positive")
        self.fails = []
        self.sites = None
        self.region = {}
        for key, (ln, dt) in layers.items():
            li = layout.find_layer(ln, dt)
            if key == "prBoundary":
                # the cell's own boundary, not one of a subcell
                self.region[key] = db.Region(cell.shapes(li)) if li is not None else db.Region()
            else:
                self.region[key] = (db.Region(cell.begin_shapes_rec(li)).merged()
                                    if li is not None else db.Region())
        self.layers = layers

    def um(self, v):
        return f"{v * self.dbu:.4f}".rstrip("0").rstrip(".")

    def fail(self, feature, msg):
        self.fails.append(f"{self.cell.name}: {feature}: {msg}")

    def layer_name(self, key):
        ln, dt = self.layers[key]
        return f"{key} ({ln}/{dt})"

    def present(self, key, feature):
        if self.region[key].is_empty():
            self.fail(feature, f"no {self.layer_name(key)} shapes in the cell")
            return False
        return True

    # -- rules

    def boundary(self):
        t = self.t
        feature = "boundary (prBoundary)"
        if not self.present("prBoundary", feature):
            return None
        reg = self.region["prBoundary"]
        shapes = list(reg.each())
        if len(shapes) != 1 or not shapes[0].is_box():
            self.fail(feature, f"{len(shapes)} shape(s), not one rectangle: "
                               f"bbox {self.box_txt(reg.bbox())}")
            return None
        b = shapes[0].bbox()
        if b.left != 0 or b.bottom != 0:
            self.fail(feature, f"origin at {self.um(b.left)},{self.um(b.bottom)}, not 0,0")
        if b.height() != t["row_h"]:
            self.fail(feature, f"height {self.um(b.height())} != row_h {self.um(t['row_h'])} "
                               f"(off by {self.um(b.height() - t['row_h'])})")
        if b.width() <= 0 or b.width() % t["site_w"]:
            rest = self.um(b.width() % t["site_w"])
            self.fail(feature, f"width {self.um(b.width())} is not a whole positive number of "
                               f"site_w {self.um(t['site_w'])} (remainder {rest})")
        self.sites = b.width() / t["site_w"]
        return b.width()

    def bands(self, w):
        t = self.t
        r, bw = t["rail_w"] // 2, t["bias_w"] // 2
        if 2 * r != t["rail_w"] or 2 * bw != t["bias_w"]:
            raise CannotCheck("rail_w or bias_w is an odd number of database units: "
                              "no band centred on the grid")
        h = t["row_h"]
        # (feature, layer, y0, y1, outer edge with no shape at all beyond it)
        bands = (
            ("VSS rail", "Metal1", -r, r, "bottom"),
            ("VDD rail", "Metal1", h - r, h + r, "top"),
            ("bias line", "Metal2", t["bias_y"] - bw, t["bias_y"] + bw, None),
            ("pSD VSS band", "pSD", t["psd_vss_y0"], t["psd_vss_y1"], None),
            ("pSD PMOS band", "pSD", t["psd_p_y0"], t["psd_p_y1"], None),
        )
        for name, key, y0, y1, outer in bands:
            feature = f"{name} ({key})"
            if not self.present(key, feature):
                continue
            self.band(feature, key, w, y0, y1, outer)

    def band(self, feature, key, w, y0, y1, outer):
        db, g = self.db, self.g
        layer = self.region[key]
        want = db.Box(0, y0, w, y1)
        missing = db.Region(want) - layer
        if not missing.is_empty():
            self.fail(feature, f"does not cover the template rectangle {self.box_txt(want)}: "
                               + self.describe_missing(missing, want))
        # Full-width coverage beside a long edge: measured over one band height, failing when
        # it reaches into the one-grid-step strip.
        height = y1 - y0
        for edge, lo, hi, strip in (("bottom", y0 - height, y0, (y0 - g, y0)),
                                    ("top", y1, y1 + height, (y1, y1 + g))):
            uncovered = db.Region(db.Box(0, lo, w, hi)) - layer
            for a, b in y_gaps(uncovered, lo, hi):
                if a < strip[1] and b > strip[0]:
                    amount = (y0 - a) if edge == "bottom" else (b - y1)
                    more = " or more" if (a == lo if edge == "bottom" else b == hi) else ""
                    self.fail(f"{feature} {edge} edge",
                              f"{key} spans the full cell width over y {self.um(a)}..{self.um(b)}, "
                              f"{self.um(amount)}{more} um outside the template edge "
                              f"y={self.um(y0 if edge == 'bottom' else y1)}")
        if key in ("Metal1", "Metal2"):
            # rails and bias line end at the cell's sides: metal past them would lie in the
            # neighbour's cell (pSD may: a tie's pSD grows past the sides, as in tap)
            bb = layer.bbox()
            for side, past in (("left", -bb.left), ("right", bb.right - w)):
                if past > 0:
                    self.fail(f"{feature} {side} end", f"{key} reaches {self.um(past)} um past "
                              f"the cell's {side} side")
        if outer:
            bb = layer.bbox()
            if outer == "bottom" and bb.bottom < y0:
                self.fail(f"{feature} bottom edge", f"{key} reaches y={self.um(bb.bottom)}, "
                          f"{self.um(y0 - bb.bottom)} um below the rail's outer edge "
                          f"y={self.um(y0)} (the flipped row below starts there)")
            if outer == "top" and bb.top > y1:
                self.fail(f"{feature} top edge", f"{key} reaches y={self.um(bb.top)}, "
                          f"{self.um(bb.top - y1)} um above the rail's outer edge "
                          f"y={self.um(y1)} (the flipped row above starts there)")

    def describe_missing(self, missing, want):
        parts = []
        for p in missing.each():
            b = p.bbox()
            full_h = b.bottom == want.bottom and b.top == want.top
            full_w = b.left == want.left and b.right == want.right
            if full_h and full_w:
                parts.append("not drawn at all")
            elif full_h and b.left == want.left:
                parts.append(f"left end short by {self.um(b.width())}")
            elif full_h and b.right == want.right:
                parts.append(f"right end short by {self.um(b.width())}")
            elif full_w and b.bottom == want.bottom:
                parts.append(f"bottom edge {self.um(b.height())} in")
            elif full_w and b.top == want.top:
                parts.append(f"top edge {self.um(b.height())} in")
            else:
                parts.append(f"gap {self.box_txt(b)}")
        shown = parts[:3] + ([f"and {len(parts) - 3} more"] if len(parts) > 3 else [])
        return "; ".join(shown)

    def nwell(self, w):
        db, t = self.db, self.t
        feature = "NWell"
        if not self.present("NWell", feature):
            return
        ext = t["nwell_x_ext"]
        want = db.Box(-ext, t["nwell_y0"], w + ext, t["nwell_y1"])
        have = self.region["NWell"]
        if not (have ^ db.Region(want)).is_empty():
            polys = list(have.each())
            if len(polys) == 1 and polys[0].is_box():
                b = polys[0].bbox()
                # (edge, found, template, sign: + means the found edge lies outside)
                for edge, got, exp, out in (("left", b.left, want.left, -1),
                                            ("right", b.right, want.right, 1),
                                            ("bottom", b.bottom, want.bottom, -1),
                                            ("top", b.top, want.top, 1)):
                    if got != exp:
                        where = "outside" if (got - exp) * out > 0 else "inside"
                        axis = "x" if edge in ("left", "right") else "y"
                        self.fail(f"{feature} {edge} edge",
                                  f"at {axis}={self.um(got)}, template {self.um(exp)} "
                                  f"({self.um(abs(got - exp))} um {where})")
            else:
                diff = have ^ db.Region(want)
                self.fail(feature, f"{len(polys)} polygon(s), not the template rectangle "
                                   f"{self.box_txt(want)}: they differ over "
                                   f"{self.box_txt(diff.bbox())}")

    def box_txt(self, b):
        return (f"x {self.um(b.left)}..{self.um(b.right)} y {self.um(b.bottom)}..{self.um(b.top)}")

    def run(self):
        w = self.boundary()
        if w is None or w <= 0:
            self.fail("bands and NWell", "not checked: no usable cell width from the boundary")
            return self.fails
        self.bands(w)
        self.nwell(w)
        return self.fails


# ----------------------------------------------------------------------------- main

def check_file(path, tpl, layers, grid):
    """(failure lines, cell name, sites) of one GDS; CannotCheck if it cannot be checked."""
    layout, cell = load_cell(path)
    check = CellCheck(layout, cell, layers, tpl, grid)
    return check.run(), cell.name, check.sites


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="template_cells.py",
        description="Check row cells' rails, bias line, pSD bands and NWell against the template.")
    parser.add_argument("--template", default=None,
                        help="template file (default: template/isotap.tcl of this repository)")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        print(f"template_cells: cannot check: no klayout module in {sys.executable}",
              file=sys.stderr)
        return 2
    try:
        tpl = read_template(args.template or DEFAULT_TEMPLATE)
        layers = read_layers()
        grid = read_rules()["grid"]
    except (TemplateError, KitError) as err:
        print(f"template_cells: cannot check: {err}", file=sys.stderr)
        return 2
    cannot, failed = 0, 0
    for path in args.gds:
        try:
            fails, name, sites = check_file(path, tpl, layers, grid)
        except CannotCheck as err:
            print(f"template_cells: {path}: cannot check: {err}", file=sys.stderr)
            cannot += 1
            continue
        if fails:
            failed += 1
            for line in fails:
                print(line)
        else:
            print(f"{name}: ok, {sites:g} site(s): rails, bias line, pSD bands and NWell "
                  f"match {args.template or 'template/isotap.tcl'}")
    print(f"template_cells: {len(args.gds)} file(s), {failed} failing, {cannot} not checked")
    return 2 if cannot else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
