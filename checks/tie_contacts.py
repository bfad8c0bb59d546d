# ==========================================================================
# tie_contacts.py   Each tie reaches its rail through its own Cont
# ==========================================================================

# Read the ties from the GDS: signoff's lvs takes "ntap1 and ptap1 are wires", so a tie that
# lost its Cont passes there.

import argparse
import sys

from layout_files import CannotCheck, KitError, box_text, load_gds, read_layers, um

POWER, GROUND = "VDD", "VSS"
RAIL = {"ntap": POWER, "ptap": GROUND}

# --- Kit layers -------------------------------------------------------------
# Metal stack, bottom up
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS   = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
TIE_LAYERS = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "nSD.block",
              "NWell.drawing")
LAYERS = {name: name for name in TIE_LAYERS + tuple(f"{via}.drawing" for via in VIAS)
          + tuple(f"{metal}.{purpose}" for metal in METALS
                  for purpose in ("drawing", "slit", "res", "text"))}


def inner_point(polygon):
    """A point inside the polygon: a box's centre, else its first trapezoid's."""
    shape = polygon if polygon.is_box() else next(iter(polygon.decompose_trapezoids()))
    return shape.bbox().center()


class Check:
    def __init__(self, layout, top, layers, block):
        import klayout.db as db
        self.db, self.layout, self.top, self.block, self.dbu = db, layout, top, block, layout.dbu
        # Layer indexes, None if absent
        self.index = {name: layout.find_layer(*pair) for name, pair in layers.items()}
        self.cache, self.findings = {}, []
        self.instances = 0   # tie holders, top included
        self.ties = 0
        self.count = {}      # cell name: {"ntap": n, "ptap": n} of its own ties

    def shapes(self, cell, name, flat=False):
        """A cell's own shapes on a layer, or with flat those of its whole tree."""
        index = self.index[name]
        if index is None:
            return self.db.Region()
        return self.db.Region(cell.begin_shapes_rec(index) if flat else cell.shapes(index))

    def cell_ties(self, cell):
        """([(kind, polygon)], own Cont region) of a cell's own shapes, not its subcells'."""
        key = cell.cell_index()
        if key not in self.cache:
            # Derive ties as the kit's lvs does (general_derivations.lvs): N+ is "not pSD", so
            # nSD.drawing plays no part. Skip Activ.filler, PWell.block, DigiSub, Recog.diode and
            # the ntap1/ptap1 label markers: no cell here draws them. Count a tie under the kit's
            # "well"/"sub!" marker as the tie it is.
            activ, psd, nwell, poly, nsd_block = (self.shapes(cell, name) for name in (
                "Activ.drawing", "pSD.drawing", "NWell.drawing", "GatPoly.drawing", "nSD.block"))
            # N+ and P+ Activ
            nactiv = activ - (psd + nsd_block)
            pactiv = activ & psd
            # One tie per merged polygon
            regions = {"ntap": ((nactiv & nwell) - poly).merged(),
                       "ptap": ((pactiv - nwell) - poly).merged()}
            ties = [(kind, p) for kind in ("ntap", "ptap") for p in regions[kind].each()]
            self.cache[key] = (ties, self.shapes(cell, "Cont.drawing"))
            self.count[cell.name] = {k: len(list(regions[k].each())) for k in regions}
        return self.cache[key]

    def nets(self):
        """{rail name: set of net ids} of the top's flat connectivity; fills self.names."""
        db, top = self.db, self.top
        l2n = db.LayoutToNetlist(top.name, self.dbu)

        def flat(name):
            return self.shapes(top, name, flat=True)

        # Connect as the kit's general_connections.lvs does, without Activ, wells or substrate:
        # metal is drawing not slit not res; TopVia1 is taken whole (its MIM exclusion
        # topvia1_n_cap is not read).
        chain = [("Cont", flat("Cont.drawing"))]
        for i, metal in enumerate(METALS):
            chain.append((metal, flat(f"{metal}.drawing") - flat(f"{metal}.slit")
                          - flat(f"{metal}.res")))
            chain += [(VIAS[i], flat(f"{VIAS[i]}.drawing"))] if i < len(VIAS) else []
        # Register and connect
        for name, region in chain:
            l2n.register(region, name)
            l2n.connect(region)
        for (_, lower), (_, upper) in zip(chain, chain[1:]):
            l2n.connect(lower, upper)
        # Extract the netlist
        self.cont, self.metal = chain[0][1], dict(chain[1::2])
        l2n.extract_netlist()
        self.l2n = l2n
        # Name nets by the texts on each metal's .text layer whose point lies on the metal, as
        # the kit attaches labels. Take only a block's top-cell texts, so that a cell's rail
        # label never stands in for the block's supply.
        self.names = {}
        for metal in METALS:
            index = self.index[f"{metal}.text"]
            if index is None:
                continue
            source = top.shapes(index) if self.block else top.begin_shapes_rec(index)
            # Keep texts on the metal only: probe_net alone takes one a dbu beside it
            for text in db.Texts(source).interacting(self.metal[metal]).each():
                net = l2n.probe_net(self.metal[metal], text.position())
                if net is not None:
                    self.names.setdefault(net.cluster_id, set()).add(text.string)
        return {rail: {net for net, names in self.names.items() if rail in names}
                for rail in (POWER, GROUND)}

    def walk(self, cell, path=(), trans=None):
        """(path, cell, ICplxTrans into the top) of cell and all below, lowest, leftmost first."""
        trans = trans or self.db.ICplxTrans()
        yield path, cell, trans
        # Each placement, arrays expanded
        children = []
        for inst in cell.each_inst():
            name = self.inst_name(inst)
            for t in inst.cell_inst.each_cplx_trans():
                step = name or f"{inst.cell.name}@{um(t.disp.x, self.dbu)},{um(t.disp.y, self.dbu)}"
                children.append((t.disp.y, t.disp.x, inst.cell.name, step, inst.cell, t))
        for _, _, _, step, child, t in sorted(children, key=lambda k: k[:3]):
            yield from self.walk(child, path + (step,), trans * t)

    def inst_name(self, inst):
        """The instance's name from a string property (Magic: use id as property 61), or None."""
        values = self.layout.properties_array(inst.prop_id) if inst.prop_id else []
        return next((value for _, value in values if isinstance(value, str) and value), None)

    def run(self, expect=()):
        db, dbu, top = self.db, self.dbu, self.top
        # Every placement under the top
        todo = list(self.walk(top))
        tie_count = sum(len(self.cell_ties(c)[0]) for _, c, _ in todo)
        # Expected cells with ties
        for name in expect:
            cell = self.layout.cell(name)
            if cell is None or (cell.cell_index() != top.cell_index()
                                and cell.cell_index() not in top.called_cells()):
                self.findings.append(f"{top.name}: expected cell {name} with ties: "
                                     f"not in {top.name}")
                continue
            self.cell_ties(cell)
            n = self.count[name]
            if not n["ntap"] or not n["ptap"]:
                self.findings.append(f"{top.name}: {name}: expected at least one ntap and one "
                                     f"ptap, found {n['ntap']} ntap, {n['ptap']} ptap")
        if not tie_count:
            return
        # Rail nets
        rails = self.nets()
        where = "the top cell's own texts" if self.block else "any text of the file"
        for rail in (POWER, GROUND):
            if not rails[rail]:
                raise CannotCheck(f"{top.name}: no {rail} label on metal ({where} on the "
                                  f"Metal1..TopMetal2 .text layers): its rail cannot be found")
        # Rails on separate nets
        if rails[POWER] & rails[GROUND]:
            self.findings.append(f"{top.name}: {POWER} and {GROUND} labels are on one net")
        # Require each tie, in the top's coordinates, to hold a Cont of its own cell wholly
        # inside, one on its rail's net: a neighbour's Cont on merged Activ does not count.
        for path, cell, trans in todo:
            ties, conts = self.cell_ties(cell)
            if not ties:
                continue
            self.instances += 1
            who = f"{top.name}: instance {'/'.join(path)} of {cell.name}" if path else top.name
            for kind, polygon in ties:
                self.ties += 1
                tie = db.Region(polygon)
                place = box_text(polygon.transformed(trans).bbox(), dbu)
                inside = conts.inside(tie)
                if inside.is_empty():
                    crossing = conts.interacting(tie) - inside
                    more = (f" ({crossing.count()} of its Cont cross the tie's edge)"
                            if not crossing.is_empty() else "")
                    self.findings.append(f"{who}: {kind} at {place}: no Cont of its own inside "
                                         f"the tie{more}")
                    continue
                # Own Cont on the rail
                rail, seen = RAIL[kind], []
                for cont in inside.each():
                    point = inner_point(cont.transformed(trans))
                    net = self.l2n.probe_net(self.cont, point)
                    net = None if net is None else net.cluster_id
                    if net in rails[rail]:
                        break
                    names = sorted(self.names.get(net, ()))
                    seen.append(f"Cont at {um(point.x, dbu)},{um(point.y, dbu)} on "
                                + (",".join(names) if names else "a net with no label"))
                else:
                    self.findings.append(f"{who}: {kind} at {place}: no Cont of its own reaches "
                                         f"{rail}: " + "; ".join(seen))

    def summary(self):
        if self.block:
            return f"{self.instances} instances, {self.ties} ties"
        if not self.ties:
            return "0 ties"
        own, top_holds = self.count[self.top.name], bool(self.cell_ties(self.top)[0])
        below = (f", {self.instances - top_holds} instance(s) below"
                 if self.instances > top_holds else "")
        return f"{own['ntap']} ntap, {own['ptap']} ptap{below}; {self.ties} ties in all"


# --- Main -------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="tie_contacts.py", epilog="Exit 0: clean; 1: a finding; 2: an input cannot be read.",
        description="Every NWell tie (ntap) reaches VDD, and every substrate tie (ptap) VSS, "
                    "through Cont shapes of its own cell, instance by instance.")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--cell", nargs="+", metavar="GDS",
                      help="cell files (top cell: the stem); every text names nets")
    mode.add_argument("--block", metavar="GDS", help="a block; only its top's own texts name nets")
    parser.add_argument("--top", help="the block's top cell (with --block)")
    parser.add_argument("--expect-ties", action="append", default=[], metavar="CELL[,CELL]",
                        help="cells that must be there and hold an ntap and a ptap")
    args = parser.parse_args(argv)
    if args.block and not args.top:
        parser.error("--block needs --top")
    if args.cell and args.top:
        parser.error("--top is for --block (a cell file's top cell is its stem)")
    expect = [n.strip() for arg in args.expect_ties for n in arg.split(",")]
    if any(not n for n in expect):
        parser.error(f"--expect-ties: empty cell name in {','.join(args.expect_ties)!r}")
    # Kit layers
    try:
        layers = read_layers(LAYERS)
    except KitError as err:
        print(f"tie_contacts: cannot check: {err}", file=sys.stderr)
        return 2

    files = [(args.block, args.top)] if args.block else [(path, None) for path in args.cell]
    # Check each file
    cannot, failed, seen = 0, 0, set()
    for path, top_name in files:
        try:
            layout, top = load_gds(path, top_name)
            mine = expect if args.block else [n for n in expect if layout.cell(n) is not None]
            check = Check(layout, top, layers, block=bool(args.block))
            check.run(mine)
        except CannotCheck as err:
            print(f"tie_contacts: cannot check: {path}: {err}", file=sys.stderr)
            cannot += 1
            continue
        seen.update(mine)
        for line in check.findings:
            print(f"tie_contacts: FAIL {line}")
        failed += bool(check.findings)
        print(f"tie_contacts: {'FAIL' if check.findings else 'ok'} {top.name} ({check.summary()})")
    if args.block:
        return 2 if cannot else 1 if failed else 0
    # Expected cells seen
    for name in expect:
        if name not in seen and not cannot:
            print(f"tie_contacts: FAIL expected cell {name} with ties: in none of the files")
            failed += 1
    print(f"tie_contacts: {len(args.cell)} file(s), {failed} failing, {cannot} not checked")
    return 2 if cannot else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
