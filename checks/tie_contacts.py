#!/usr/bin/env python3
"""Tie contact check of layout (design review R13; second review, case 1): every NWell tie
must reach VDD, and every substrate tie VSS, through Cont shapes of its own, instance by
instance. signoff's extraction treats the kit's ntap1/ptap1 as wires and drops them, so
this reads the GDS.

    python3 checks/tie_contacts.py [--expect-ties CELL[,CELL]] --cell GDS [GDS ...]
    python3 checks/tie_contacts.py [--expect-ties CELL[,CELL]] --block GDS --top CELL

Ties, as the kit's LVS deck derives them (libs.tech/klayout/tech/lvs/rule_decks,
general_derivations.lvs), from the shapes of one cell alone (its own shapes, not its
subcells' nor its neighbours'):
  nactiv = Activ not (pSD or nSD.block)     the kit's nactiv: N+ is "not pSD", nSD.drawing
                                            plays no part
  pactiv = Activ and pSD
  ntap   = nactiv and NWell, not GatPoly
  ptap   = pactiv not NWell, not GatPoly
Simplified from the kit: Activ.filler, PWell.block, DigiSub, Recog.diode and the ntap1/ptap1
label markers are not read (our cells draw none); a tie with the kit's "well"/"sub!" marker
is taken as a tie too, which is what it is. Each merged polygon of a cell's ntap or ptap is
one tie.

Rule, for each instance at any depth of a cell that holds ties (and for the top cell's own
ties): each tie, transformed into the top, holds at least one Cont of the instance's own
cell wholly inside it, and at least one such Cont lies on the rail's net (ntap: VDD, ptap:
VSS). A neighbour's Cont on merged tie Activ does not count. Nets are the flattened metal
connectivity of the top cell, Cont-Metal1-Via1-Metal2-Via2-Metal3-Via3-Metal4-Via4-Metal5-
TopVia1-TopMetal1-TopVia2-TopMetal2 (the kit's general_connections.lvs, without Activ, wells
or substrate; metal is drawing not slit not res; TopVia1 is taken whole, the kit's MIM
exclusion topvia1_n_cap is not read). A net's names are the texts on the metals' .text
layers whose point lies on it (as the kit attaches labels): in --cell mode every text of
the file, in --block mode the top cell's own texts only, so that a cell's own rail label
never stands in for the block's supply.
--expect-ties: each named cell must hold at least one ntap and one ptap (a tap whose tie
was removed fails rather than passing with 0 ties), and must be in the layout.

Prints one line per finding and one ok line per cell file or block; exit 0 clean, 1 on
any finding, 2 when a file, top cell, kit layer or rail label can't be read or found.
Layer numbers come from the kit's KLayout layer properties (libs.tech/klayout/tech/sg13g2.lyp).
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "template"))
from check_template import KitError  # noqa: E402  one kit reader for the project
import template_cells  # noqa: E402  its reader of the kit's layer properties

POWER, GROUND = "VDD", "VSS"
RAIL = {"ntap": POWER, "ptap": GROUND}

# The metal stack bottom up; VIAS[i] joins METALS[i] and METALS[i + 1].
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
TIE_LAYERS = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "nSD.block",
              "NWell.drawing")
LAYER_NAMES = (TIE_LAYERS
               + tuple(f"{m}.{p}" for m in METALS for p in ("drawing", "slit", "res", "text"))
               + tuple(f"{v}.drawing" for v in VIAS))


class CannotCheck(Exception):
    """The input cannot be checked (exit 2)."""


def read_layers(root=None):
    """{kit layer name: (GDS layer, datatype)} for LAYER_NAMES, from the kit's layer properties."""
    return template_cells.read_layers(root, {n: n for n in LAYER_NAMES})


def load(path, top=None):
    """(layout, top cell); top defaults to the file's stem, which must be a top cell."""
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise CannotCheck(f"{path}: file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise CannotCheck(f"{path}: cannot read as GDS: {str(err).splitlines()[0]}") from None
    name = top or path.stem
    tops = [c.name for c in layout.top_cells()]
    if name not in tops:
        raise CannotCheck(f"{path}: no top cell named {name} "
                          f"(top cells: {', '.join(tops) or 'none'})")
    return layout, layout.cell(name)


def um(v, dbu):
    return f"{v * dbu:.4f}".rstrip("0").rstrip(".")


def box_txt(b, dbu):
    return f"x {um(b.left, dbu)}..{um(b.right, dbu)} y {um(b.bottom, dbu)}..{um(b.top, dbu)}"


def inner_point(poly):
    """A point inside the polygon (a Cont is a box; anything else through its first trapezoid)."""
    if poly.is_box():
        return poly.bbox().center()
    return next(iter(poly.decompose_trapezoids())).bbox().center()


class Check:
    def __init__(self, layout, top, layers, block):
        import klayout.db as db
        self.db, self.layout, self.top, self.block = db, layout, top, block
        self.dbu = layout.dbu
        # layer index in this layout, or None where the GDS has no such layer
        self.li = {name: layout.find_layer(*ld) for name, ld in layers.items()}
        self._ties = {}
        self.findings = []
        self.instances = 0   # instances (and the top itself) that hold ties
        self.ties = 0
        self.count = {}      # cell name: {"ntap": n, "ptap": n} of its own ties

    # -- one cell's own ties and contacts

    def own(self, cell, name):
        li = self.li[name]
        return self.db.Region(cell.shapes(li)) if li is not None else self.db.Region()

    def cell_ties(self, cell):
        """([(kind, polygon)], own Cont region) of a cell's own shapes, cached."""
        ci = cell.cell_index()
        if ci not in self._ties:
            activ = self.own(cell, "Activ.drawing")
            psd = self.own(cell, "pSD.drawing")
            nwell = self.own(cell, "NWell.drawing")
            poly = self.own(cell, "GatPoly.drawing")
            # the kit's nactiv = activ.not(psd_drw.join(nsd_block)): N+ is "not pSD"
            nactiv = activ - (psd + self.own(cell, "nSD.block"))
            pactiv = activ & psd
            regions = {"ntap": ((nactiv & nwell) - poly).merged(),
                       "ptap": ((pactiv - nwell) - poly).merged()}
            ties = [(kind, p) for kind in ("ntap", "ptap") for p in regions[kind].each()]
            self._ties[ci] = (ties, self.own(cell, "Cont.drawing"))
            self.count[cell.name] = {k: len(list(regions[k].each())) for k in regions}
        return self._ties[ci]

    # -- the top's metal nets

    def nets(self):
        """Flat connectivity of the top; {rail name: set of net ids}; every net's names."""
        db, top = self.db, self.top
        l2n = db.LayoutToNetlist(top.name, self.dbu)

        def rec(name):
            li = self.li[name]
            return db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()

        self.cont = rec("Cont.drawing")
        l2n.register(self.cont, "Cont")
        self.metal = {}
        for m in METALS:
            self.metal[m] = rec(f"{m}.drawing") - rec(f"{m}.slit") - rec(f"{m}.res")
            l2n.register(self.metal[m], m)
        vias = {v: rec(f"{v}.drawing") for v in VIAS}
        for v in VIAS:
            l2n.register(vias[v], v)
        l2n.connect(self.cont)
        l2n.connect(self.cont, self.metal["Metal1"])
        for i, v in enumerate(VIAS):
            l2n.connect(self.metal[METALS[i]])
            l2n.connect(vias[v])
            l2n.connect(self.metal[METALS[i]], vias[v])
            l2n.connect(vias[v], self.metal[METALS[i + 1]])
        l2n.connect(self.metal[METALS[-1]])
        l2n.extract_netlist()
        self.l2n = l2n
        self.names = {}  # net cluster id: set of label texts
        for m in METALS:
            li = self.li[f"{m}.text"]
            if li is None:
                continue
            src = top.begin_shapes_rec(li) if not self.block else top.shapes(li)
            # only texts on the metal (probe_net alone would take one a dbu beside it)
            for text in db.Texts(src).interacting(self.metal[m]).each():
                net = l2n.probe_net(self.metal[m], text.position())
                if net is not None:
                    self.names.setdefault(net.cluster_id, set()).add(text.string)
        rails = {r: {n for n, s in self.names.items() if r in s} for r in (POWER, GROUND)}
        return rails

    def net_of(self, point):
        net = self.l2n.probe_net(self.cont, point)
        return None if net is None else net.cluster_id

    # -- instances

    def walk(self):
        """(path, cell, ICplxTrans into the top) of the top and of every instance below it
        whose cell holds ties somewhere, in a fixed order."""
        db = self.db
        holds = {}

        def holds_ties(cell):
            ci = cell.cell_index()
            if ci not in holds:
                holds[ci] = bool(self.cell_ties(cell)[0]) or any(
                    holds_ties(self.layout.cell(c)) for c in cell.each_child_cell())
            return holds[ci]

        stack = [((), self.top, db.ICplxTrans())]
        while stack:
            path, cell, trans = stack.pop()
            yield path, cell, trans
            kids = []
            for inst in cell.each_inst():
                child = inst.cell
                if not holds_ties(child):
                    continue
                name = self.inst_name(inst)
                for t in inst.cell_inst.each_cplx_trans():
                    seg = name or f"{child.name}@{um(t.disp.x, self.dbu)},{um(t.disp.y, self.dbu)}"
                    kids.append((t.disp.y, t.disp.x, child.name, path + (seg,), child, trans * t))
            # a stack: push in reverse so the lowest, leftmost instance comes out first
            for _, _, _, p, c, t in sorted(kids, key=lambda k: k[:3], reverse=True):
                stack.append((p, c, t))

    def inst_name(self, inst):
        """The instance's name, if the GDS carries one as a string property (Magic writes
        its use id as property 61)."""
        if not inst.prop_id:
            return None
        for _, value in self.layout.properties_array(inst.prop_id):
            if isinstance(value, str) and value:
                return value
        return None

    # -- the rule

    def run(self, expect=()):
        db, dbu, top = self.db, self.dbu, self.top
        todo = list(self.walk())
        tie_count = sum(len(self.cell_ties(c)[0]) for _, c, _ in todo)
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
        rails = self.nets()
        where = "the top cell's own texts" if self.block else "any text of the file"
        for r in (POWER, GROUND):
            if not rails[r]:
                raise CannotCheck(f"{top.name}: no {r} label on metal ({where} on the "
                                  f"Metal1..TopMetal2 .text layers): its rail cannot be found")
        if rails[POWER] & rails[GROUND]:
            self.findings.append(f"{top.name}: {POWER} and {GROUND} labels are on one net")
        for path, cell, trans in todo:
            ties, conts = self.cell_ties(cell)
            if not ties:
                continue
            self.instances += 1
            who = (f"{top.name}: instance {'/'.join(path)} of {cell.name}" if path
                   else f"{top.name}")
            for kind, poly in ties:
                self.ties += 1
                tie = db.Region(poly)
                loc = box_txt(poly.transformed(trans).bbox(), dbu)
                inside = conts.inside(tie)
                if inside.is_empty():
                    crossing = conts.interacting(tie) - inside
                    more = (f" ({crossing.count()} of its Cont cross the tie's edge)"
                            if not crossing.is_empty() else "")
                    self.findings.append(f"{who}: {kind} at {loc}: no Cont of its own inside "
                                         f"the tie{more}")
                    continue
                rail, seen = RAIL[kind], []
                for c in inside.each():
                    p = inner_point(c.transformed(trans))
                    net = self.net_of(p)
                    if net in rails[rail]:
                        break
                    names = sorted(self.names.get(net, ()))
                    seen.append(f"Cont at {um(p.x, dbu)},{um(p.y, dbu)} on "
                                + (",".join(names) if names else "a net with no label"))
                else:
                    self.findings.append(f"{who}: {kind} at {loc}: no Cont of its own reaches "
                                         f"{rail}: " + "; ".join(seen))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="tie_contacts.py",
        description="Every NWell and substrate tie reaches its rail through its own contacts.")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--cell", nargs="+", metavar="GDS", help="cell GDS files, top cell = stem")
    mode.add_argument("--block", metavar="GDS", help="a block GDS, checked instance by instance")
    parser.add_argument("--top", help="the block's top cell (with --block)")
    parser.add_argument("--expect-ties", action="append", default=[], metavar="CELL[,CELL]",
                        help="cells that must hold at least one ntap and one ptap")
    args = parser.parse_args(argv)
    if args.block and not args.top:
        parser.error("--block needs --top")
    if args.cell and args.top:
        parser.error("--top is for --block (a cell file's top cell is its stem)")
    expect = [n.strip() for arg in args.expect_ties for n in arg.split(",")]
    if any(not n for n in expect):
        parser.error(f"--expect-ties: empty cell name in {','.join(args.expect_ties)!r}")
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        print(f"tie_contacts: cannot check: no klayout module in {sys.executable}", file=sys.stderr)
        return 2
    try:
        layers = read_layers()
    except KitError as err:
        print(f"tie_contacts: cannot check: {err}", file=sys.stderr)
        return 2

    cannot, failed = 0, 0
    if args.block:
        try:
            layout, top = load(args.block, args.top)
            check = Check(layout, top, layers, block=True)
            check.run(expect)
        except CannotCheck as err:
            print(f"tie_contacts: cannot check: {err}", file=sys.stderr)
            return 2
        for line in check.findings:
            print(f"tie_contacts: FAIL {line}")
        state = "FAIL" if check.findings else "ok"
        print(f"tie_contacts: {state} {top.name} ({check.instances} instances, {check.ties} ties)")
        return 1 if check.findings else 0

    seen = set()
    for path in args.cell:
        try:
            layout, top = load(path)
            mine = [n for n in expect if layout.cell(n) is not None]
            check = Check(layout, top, layers, block=False)
            check.run(mine)
        except CannotCheck as err:
            print(f"tie_contacts: cannot check: {err}", file=sys.stderr)
            cannot += 1
            continue
        seen.update(mine)
        for line in check.findings:
            print(f"tie_contacts: FAIL {line}")
        failed += bool(check.findings)
        state = "FAIL" if check.findings else "ok"
        if check.ties == 0:
            print(f"tie_contacts: {state} {top.name} (0 ties)")
        else:
            own = check.count[top.name]
            below = (f", {check.instances - bool(check.cell_ties(top)[0])} instance(s) below"
                     if check.instances > bool(check.cell_ties(top)[0]) else "")
            print(f"tie_contacts: {state} {top.name} ({own['ntap']} ntap, {own['ptap']} ptap"
                  f"{below}; {check.ties} ties in all)")
    for name in expect:
        if name not in seen and not cannot:
            print(f"tie_contacts: FAIL expected cell {name} with ties: in none of the files")
            failed += 1
    print(f"tie_contacts: {len(args.cell)} file(s), {failed} failing, {cannot} not checked")
    return 2 if cannot else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
