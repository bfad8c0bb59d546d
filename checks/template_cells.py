#!/usr/bin/env python3
# ==========================================================================
# template_cells.py   Row cells' rails, bias line, implants, NWell
# ==========================================================================

import argparse
import sys
from functools import partial

from layout_files import (DEFAULT_TEMPLATE, CannotCheck, KitError, TemplateError, box_text,
                          load_gds, read_layers, read_rules, read_template, um)

# Read drawing datatypes only: the pin datatypes label the drawn metal. Read the cell boundary
# on prBoundary's boundary datatype, where Magic writes it.
LAYERS = {
    "NWell":      "NWell.drawing",
    "pSD":        "pSD.drawing",
    "Metal1":     "Metal1.drawing",
    "Metal2":     "Metal2.drawing",
    "prBoundary": "prBoundary.boundary",
}

TEMPLATE_KEYS = ("row_h", "rail_w", "bias_w", "bias_y", "nwell_y0", "nwell_y1", "nwell_x_ext",
                 "psd_vss_y0", "psd_vss_y1", "psd_p_y0", "psd_p_y1")


# --- Inputs -----------------------------------------------------------------
def to_dbu(value, dbu, what):
    """A length in um as whole database units; anything else cannot be compared."""
    units = value / dbu
    if abs(units - round(units)) > 1e-6:
        raise CannotCheck(f"{what} = {value} um is not a whole number of database units "
                          f"({dbu} um)")
    return int(round(units))


def template_dbu(template, dbu):
    for key in TEMPLATE_KEYS:
        if not isinstance(template.get(key), float):
            raise CannotCheck(f"template key {key} missing or not a number")
    return {key: to_dbu(template[key], dbu, f"template key {key}") for key in TEMPLATE_KEYS}


# --- Rules ------------------------------------------------------------------
class CellCheck:
    def __init__(self, layout, cell, layers, template, grid):
        import klayout.db as db
        self.db, self.cell, self.dbu, self.layers = db, cell, layout.dbu, layers
        # Template and grid in dbu
        self.um = partial(um, dbu=layout.dbu)
        self.t = template_dbu(template, self.dbu)
        self.g = to_dbu(grid, self.dbu, "kit grid")
        if self.g <= 0:
            raise CannotCheck(f"kit grid {grid} um is not positive")
        # Layer regions
        self.fails, self.region = [], {}
        for key, pair in layers.items():
            index = layout.find_layer(*pair)
            # Boundary: own shapes only
            self.region[key] = (db.Region() if index is None
                                else db.Region(cell.shapes(index)) if key == "prBoundary"
                                else db.Region(cell.begin_shapes_rec(index)).merged())

    def fail(self, feature, message):
        self.fails.append(f"{self.cell.name}: {feature}: {message}")

    def present(self, key, feature):
        if self.region[key].is_empty():
            self.fail(feature, f"no {key} ({'/'.join(map(str, self.layers[key]))}) shapes in "
                               "the cell")
        return not self.region[key].is_empty()

    def run(self):
        # Take only the x span from the boundary: signoff's lef judges "size (a block's may be
        # larger than its layout), site and rails"
        shapes = list(self.region["prBoundary"].each())
        if len(shapes) != 1 or not shapes[0].is_box():
            if self.present("prBoundary", "boundary (prBoundary)"):
                self.fail("boundary (prBoundary)", f"{len(shapes)} shape(s), not one rectangle: "
                          f"bbox {box_text(self.region['prBoundary'].bbox(), self.dbu)}")
            self.fail("bands and NWell", "not checked: no usable cell width from the boundary")
            return None, self.fails
        # Cell span, half widths
        x0, x1 = shapes[0].bbox().left, shapes[0].bbox().right
        t = self.t
        rail, bias, height = t["rail_w"] // 2, t["bias_w"] // 2, t["row_h"]
        if 2 * rail != t["rail_w"] or 2 * bias != t["bias_w"]:
            raise CannotCheck("rail_w or bias_w is an odd number of database units: "
                              "no band centred on the grid")
        # Template bands and outer edges
        for name, key, y0, y1, outer in (
                ("VSS rail",      "Metal1", -rail,              rail,               "bottom"),
                ("VDD rail",      "Metal1", height - rail,      height + rail,      "top"),
                ("bias line",     "Metal2", t["bias_y"] - bias, t["bias_y"] + bias, None),
                ("pSD VSS band",  "pSD",    t["psd_vss_y0"],    t["psd_vss_y1"],    None),
                ("pSD PMOS band", "pSD",    t["psd_p_y0"],      t["psd_p_y1"],      None)):
            if self.present(key, f"{name} ({key})"):
                self.band(f"{name} ({key})", key, x0, x1, y0, y1, outer)
        self.nwell(x0, x1)
        return (x0, x1), self.fails

    def band(self, feature, key, x0, x1, y0, y1, outer):
        db, g, layer, um = self.db, self.g, self.region[key], self.um
        # Cover the template rectangle
        want = db.Box(x0, y0, x1, y1)
        missing = db.Region(want) - layer
        if not missing.is_empty():
            self.fail(feature, f"does not cover the template rectangle "
                               f"{box_text(want, self.dbu)}: {self.describe(missing, want)}")
        # Fail full-width coverage beside each long edge, within one band height, where it
        # reaches into the one-grid-step strip outside the edge
        height = y1 - y0
        for edge, low, high, strip in (("bottom", y0 - height, y0, (y0 - g, y0)),
                                       ("top", y1, y1 + height, (y1, y1 + g))):
            # Stretch each uncovered piece across the window: what is left is full-width
            window, stretched = db.Region(db.Box(x0, low, x1, high)), db.Region()
            for piece in (window - layer).each():
                stretched.insert(db.Box(x0, piece.bbox().bottom, x1, piece.bbox().top))
            for full in (window - stretched).each():
                bottom, top = full.bbox().bottom, full.bbox().top
                if bottom < strip[1] and top > strip[0]:
                    amount, end = (y0 - bottom, bottom == low) if edge == "bottom" else \
                                  (top - y1, top == high)
                    self.fail(f"{feature} {edge} edge",
                              f"{key} spans the full cell width over y {um(bottom)}..{um(top)}, "
                              f"{um(amount)}{' or more' if end else ''} um outside the template "
                              f"edge y={um(y0 if edge == 'bottom' else y1)}")
        bbox = layer.bbox()
        # Stop rails and bias line at the cell's sides, where the neighbour starts; let pSD pass
        # them, as a tie's pSD does in tap.
        for side, past in (("left", x0 - bbox.left), ("right", bbox.right - x1)):
            if key in ("Metal1", "Metal2") and past > 0:
                self.fail(f"{feature} {side} end",
                          f"{key} reaches {um(past)} um past the cell's {side} side")
        # Nothing beyond the outer edge
        for edge, reach, beyond, word in (("bottom", bbox.bottom, y0 - bbox.bottom, "below"),
                                          ("top", bbox.top, bbox.top - y1, "above")):
            if outer == edge and beyond > 0:
                self.fail(f"{feature} {edge} edge", f"{key} reaches y={um(reach)}, {um(beyond)} "
                          f"um {word} the rail's outer edge y={um(y0 if edge == 'bottom' else y1)}"
                          f" (the flipped row {word} starts there)")

    def describe(self, missing, want):
        # Name each missing piece
        parts = []
        for piece in missing.each():
            box = piece.bbox()
            tall = box.bottom == want.bottom and box.top == want.top
            wide = box.left == want.left and box.right == want.right
            parts.append(
                "not drawn at all" if tall and wide else
                f"left end short by {self.um(box.width())}" if tall and box.left == want.left else
                f"right end short by {self.um(box.width())}" if tall and box.right == want.right
                else f"bottom edge {self.um(box.height())} in" if wide and box.bottom == want.bottom
                else f"top edge {self.um(box.height())} in" if wide and box.top == want.top
                else f"gap {box_text(box, self.dbu)}")
        return "; ".join(parts[:3] + ([f"and {len(parts) - 3} more"] if len(parts) > 3 else []))

    def nwell(self, x0, x1):
        db, t, um = self.db, self.t, self.um
        if not self.present("NWell", "NWell"):
            return
        want = db.Box(x0 - t["nwell_x_ext"], t["nwell_y0"], x1 + t["nwell_x_ext"], t["nwell_y1"])
        have, box = self.region["NWell"], self.region["NWell"].bbox()
        # Each edge against the template
        for edge, found, expected, outward in (("left", box.left, want.left, -1),
                                               ("right", box.right, want.right, 1),
                                               ("bottom", box.bottom, want.bottom, -1),
                                               ("top", box.top, want.top, 1)):
            if found != expected:
                self.fail(f"NWell {edge} edge", f"at {'x' if edge in ('left', 'right') else 'y'}="
                          f"{um(found)}, template {um(expected)} ({um(abs(found - expected))} um "
                          f"{'outside' if (found - expected) * outward > 0 else 'inside'})")
        # One rectangle
        if have.count() != 1 or not (have ^ db.Region(box)).is_empty():
            self.fail("NWell", f"{have.count()} polygon(s), not the template rectangle "
                               f"{box_text(want, self.dbu)}: they differ over "
                               f"{box_text((have ^ db.Region(want)).bbox(), self.dbu)}")


# --- Main -------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="template_cells.py",
        description="Check each row cell's VSS and VDD rails (Metal1), bias line (Metal2), pSD "
                    "bands and NWell against the template, over its prBoundary's x span. Each "
                    "GDS's top cell is named as the file's stem.",
        epilog="Exit 0: all clean; 1: a rule failed; 2: an input could not be read.")
    parser.add_argument("--template", help="template file (default: template/isotap.tcl)")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    # Read the template and kit
    try:
        template = read_template(args.template or DEFAULT_TEMPLATE)
        layers = read_layers(LAYERS)
        grid = read_rules(("grid",))["grid"]
    except (TemplateError, KitError) as err:
        print(f"template_cells: cannot check: {err}", file=sys.stderr)
        return 2
    # Check each GDS
    cannot, failed = 0, 0
    for path in args.gds:
        try:
            layout, cell = load_gds(path)
            span, fails = CellCheck(layout, cell, layers, template, grid).run()
        except CannotCheck as err:
            print(f"template_cells: {path}: cannot check: {err}", file=sys.stderr)
            cannot += 1
            continue
        failed += bool(fails)
        for line in fails:
            print(line)
        if not fails:
            print(f"{cell.name}: ok, width {um(span[1] - span[0], layout.dbu)} um: rails, bias "
                  f"line, pSD bands and NWell match {args.template or 'template/isotap.tcl'}")
    print(f"template_cells: {len(args.gds)} file(s), {failed} failing, {cannot} not checked")
    return 2 if cannot else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
