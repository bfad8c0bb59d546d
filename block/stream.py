#!/usr/bin/env python3
# ==========================================================================
# stream.py   Routed proof block to GDS
# ==========================================================================

import argparse
import os
import sys

import klayout.db as db

DESCRIPTION = ("Stream the routed proof block to GDS (KLayout Python). The DEF's routing, "
               "special routing, vias and block pins with their labels go to the kit's GDS "
               "layers by the kit's stream map (libs.tech/klayout/tech/sg13g2.map); every "
               "placed macro is the cell's own GDS as built, never its LEF abstract. Exits 1 "
               "when a macro has no GDS or a file can't be read.")


# --- Helpers --------------------------------------------------------------
def fail(msg):
    print(f"block/stream.py: {msg}", file=sys.stderr)
    sys.exit(1)


def lef_macros(files):
    """The names of the MACROs defined in LEF files."""
    found = set()
    for f in files:
        with open(f) as fh:
            for line in fh:
                w = line.split()
                if len(w) >= 2 and w[0] == "MACRO":
                    found.add(w[1])
    return found


# --- Stream ---------------------------------------------------------------
def main(argv=None):
    ap = argparse.ArgumentParser(description=DESCRIPTION)
    ap.add_argument("def_file")
    ap.add_argument("out")
    ap.add_argument("--lef", nargs="+", required=True)
    ap.add_argument("--cells", nargs="+", required=True, help="the row cells' GDS")
    a = ap.parse_args(argv)
    # Inputs
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    layer_map = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.map")
    for f in [a.def_file, layer_map, *a.lef, *a.cells]:
        if not os.path.isfile(f):
            fail(f"{f}: not found")

    # Row cells as built
    macros = db.Layout()
    for f in a.cells:
        macros.read(f)

    # DEF reader, kit layers only
    cfg = db.LEFDEFReaderConfiguration()
    cfg.map_file = layer_map
    cfg.lef_files = [os.path.abspath(f) for f in a.lef]
    cfg.read_lef_with_def = False
    cfg.macro_layouts = [macros]
    cfg.macro_resolution_mode = 2          # GDS, never LEF geometry
    cfg.create_other_layers = False        # kit map layers only
    # Shapes to write
    cfg.produce_routing = True
    cfg.produce_special_routing = True
    cfg.produce_via_geometry = True
    cfg.produce_pins = True
    cfg.produce_labels = True
    # Shapes to leave out
    for off in ("produce_obstructions", "produce_blockages", "produce_cell_outlines",
                "produce_regions", "produce_placement_blockages", "produce_fills",
                "produce_lef_pins", "produce_lef_labels"):
        setattr(cfg, off, False)
    opts = db.LoadLayoutOptions()
    opts.lefdef_config = cfg

    # Block
    ly = db.Layout()
    try:
        ly.read(a.def_file, opts)
    except RuntimeError as e:
        fail(f"{a.def_file}: {e}")
    tops = ly.top_cells()
    if len(tops) != 1:
        fail(f"{a.def_file}: {len(tops)} top cells")
    top = tops[0]
    # Fail an empty placed macro: no GDS supplied it
    names = {macros.cell(i).name for i in range(macros.cells())}
    for ci in top.each_child_cell():
        c = ly.cell(ci)
        if c.name in names and c.bbox().empty():
            fail(f"{c.name}: placed, but empty after the merge")
    # Require a GDS for every placed LEF macro: the other placed cells are the DEF's vias
    placed = {ly.cell(i.cell_index).name for i in top.each_inst()}
    missing = sorted((placed & lef_macros(a.lef)) - names)
    if missing:
        fail(f"placed cells with no GDS: {', '.join(missing)}")
    # Write the GDS
    ly.write(a.out)
    count = sum(1 for _ in top.each_inst())
    print(f"block/stream.py: wrote {a.out} ({top.name}, {count} instances)")


if __name__ == "__main__":
    main()
