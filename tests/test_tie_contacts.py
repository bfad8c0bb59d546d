# ==========================================================================
# test_tie_contacts.py   Tie contact check on drawn ties, cells and blocks
# ==========================================================================

# Draw the ties in GDS files with KLayout's Python module, layer numbers from the kit; most
# cases call main() in this interpreter, which therefore needs klayout.

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db  # an error, never a skip
import pytest

ROOT = Path(__file__).resolve().parents[1]
CLI = ROOT / "checks" / "tie_contacts.py"
GDS = ROOT / "build" / "gds"
sys.path.insert(0, str(ROOT / "checks"))
import layout_files as files  # noqa: E402
import tie_contacts as tc  # noqa: E402

LAYERS = files.read_layers(tc.LAYERS)
DBU = 0.001
STEP = round(files.read_rules(("grid",))["grid"] / DBU)  # kit grid step, dbu

# Tie cell of row_ties, dbu
W = 480                         # one site
NTIE = (0, 4890, W, 5190)       # NWell tie under VDD
PTIE = (0, -150, W, 150)        # substrate tie under VSS
NCONT = (160, 4960, 320, 5120)  # ntap's Cont
PCONT = (160, -80, 320, 80)     # ptap's Cont
VDD_RAIL = (0, 4800, W, 5280)
VSS_RAIL = (0, -240, W, 240)


def tie_cell(ncont=True, pcont=True, labels=True, ntie=True, ptie=True):
    """[(layer, box)] and [(layer, text, x, y)] of a tie cell like tap."""
    shapes = [("NWell.drawing", (-240, 2520, W + 240, 5430)),
              ("pSD.drawing", (-30, -180, W + 30, 180)), ("pSD.drawing", (0, 2520, W, 4860)),
              ("Metal1.drawing", VDD_RAIL), ("Metal1.drawing", VSS_RAIL)]
    shapes += [("Activ.drawing", NTIE)] if ntie else []
    shapes += [("Activ.drawing", PTIE)] if ptie else []
    shapes += [("Cont.drawing", NCONT)] if ncont else []
    shapes += [("Cont.drawing", PCONT)] if pcont else []
    texts = [("Metal1.text", "VDD", W // 2, 5040), ("Metal1.text", "VSS", W // 2, 0)]
    return shapes, (texts if labels else [])


def draw(layout, cell, shapes, texts=()):
    for name, box in shapes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(*box))
    for name, s, x, y in texts:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.Text(s, db.Trans(x, y)))


def write_cell(path, shapes, texts=()):
    layout = db.Layout()
    layout.dbu = DBU
    draw(layout, layout.create_cell(Path(path).stem), shapes, texts)
    layout.write(str(path))
    return str(path)


def write_block(path, top, cells, places, shapes=(), texts=()):
    """cells: {name: (shapes, texts)}; places: [(cell name, x, y)]; shapes, texts: the top's own."""
    layout = db.Layout()
    layout.dbu = DBU
    t = layout.create_cell(top)
    made = {}
    for name, (s, x) in cells.items():
        made[name] = layout.create_cell(name)
        draw(layout, made[name], s, x)
    for name, x, y in places:
        t.insert(db.CellInstArray(made[name].cell_index(), db.Trans(x, y)))
    draw(layout, t, shapes, texts)
    layout.write(str(path))
    return str(path)


def run(capsys, *args):
    code = tc.main([str(a) for a in args])
    out, err = capsys.readouterr()
    return code, out, err


def check_cell(tmp_path, capsys, shapes, texts, name="t", *extra):
    return run(capsys, *extra, "--cell", write_cell(tmp_path / f"{name}.gds", shapes, texts))


def fails(out):
    return [line for line in out.splitlines() if "FAIL" in line and "file(s)" not in line]


# --- A cell -----------------------------------------------------------------

def test_tie_cell_passes(tmp_path, capsys):
    code, out, _ = check_cell(tmp_path, capsys, *tie_cell(), "t", "--expect-ties", "t")
    assert code == 0, out
    assert "tie_contacts: ok t (1 ntap, 1 ptap; 2 ties in all)" in out


@pytest.mark.parametrize("kind,kw,box", [("ptap", {"pcont": False}, "x 0..0.48 y -0.15..0.15"),
                                         ("ntap", {"ncont": False}, "x 0..0.48 y 4.89..5.19")])
def test_tie_without_cont_fails(tmp_path, capsys, kind, kw, box):
    code, out, _ = check_cell(tmp_path, capsys, *tie_cell(**kw))
    assert code == 1
    assert fails(out) == [f"tie_contacts: FAIL t: {kind} at {box}: no Cont of its own inside "
                          "the tie",
                          "tie_contacts: FAIL t (1 ntap, 1 ptap; 2 ties in all)"]


def test_no_cont_at_all_is_a_finding_not_unreadable(tmp_path, capsys):
    # No Cont layer at all
    code, out, _ = check_cell(tmp_path, capsys, *tie_cell(ncont=False, pcont=False))
    assert code == 1
    assert len([f for f in fails(out) if "no Cont of its own" in f]) == 2


def test_ntap_cont_on_vss_fails(tmp_path, capsys):
    # ntap's Cont strapped to VSS
    shapes, texts = tie_cell()
    shapes = [s for s in shapes if s[1] != VDD_RAIL]
    shapes += [("Metal1.drawing", (0, 4800, 100, 5280)), ("Metal1.drawing", (140, 4940, 340, 5140)),
               ("Metal1.drawing", (140, 240, 340, 4940))]
    texts = [("Metal1.text", "VDD", 50, 5040), ("Metal1.text", "VSS", 240, 0)]
    code, out, _ = check_cell(tmp_path, capsys, shapes, texts)
    assert code == 1
    assert ("tie_contacts: FAIL t: ntap at x 0..0.48 y 4.89..5.19: no Cont of its own reaches VDD: "
            "Cont at 0.24,5.04 on VSS") in out


def test_ptap_cont_on_an_island_fails(tmp_path, capsys):
    # ptap's Cont on an island
    shapes, texts = tie_cell()
    shapes = [s for s in shapes if s[1] != VSS_RAIL]
    shapes += [("Metal1.drawing", (0, -240, 100, 240)), ("Metal1.drawing", (140, -100, 340, 100))]
    texts = [("Metal1.text", "VDD", 240, 5040), ("Metal1.text", "VSS", 50, 0)]
    code, out, _ = check_cell(tmp_path, capsys, shapes, texts)
    assert code == 1
    assert ("ptap at x 0..0.48 y -0.15..0.15: no Cont of its own reaches VSS: "
            "Cont at 0.24,0 on a net with no label") in out


def test_cont_without_metal1_fails(tmp_path, capsys):
    shapes, texts = tie_cell()
    shapes = [s for s in shapes if s[1] != VSS_RAIL] + [("Metal1.drawing", (0, -240, 100, 240))]
    texts = [("Metal1.text", "VDD", 240, 5040), ("Metal1.text", "VSS", 50, 0)]
    code, out, _ = check_cell(tmp_path, capsys, shapes, texts)
    assert code == 1
    assert "ptap at x 0..0.48 y -0.15..0.15: no Cont of its own reaches VSS" in out


@pytest.mark.parametrize("edge", ["left", "right", "bottom", "top"])
def test_cont_one_grid_step_outside_the_tie_fails(tmp_path, capsys, edge):
    # Flush, then a step out
    x0, y0, x1, y1 = PTIE
    c = 160
    flush = {"left": (x0, -80, x0 + c, 80), "right": (x1 - c, -80, x1, 80),
             "bottom": (160, y0, 320, y0 + c), "top": (160, y1 - c, 320, y1)}[edge]
    dx, dy = {"left": (-STEP, 0), "right": (STEP, 0), "bottom": (0, -STEP), "top": (0, STEP)}[edge]
    out_by_a_step = (flush[0] + dx, flush[1] + dy, flush[2] + dx, flush[3] + dy)
    for box, want in ((flush, 0), (out_by_a_step, 1)):
        shapes, texts = tie_cell(pcont=False)
        code, out, _ = check_cell(tmp_path, capsys, shapes + [("Cont.drawing", box)], texts)
        assert code == want, (edge, box, out)
    assert ("ptap at x 0..0.48 y -0.15..0.15: no Cont of its own inside the tie "
            "(1 of its Cont cross the tie's edge)") in out


@pytest.mark.parametrize("top", ["Metal2", "Metal4", "TopMetal2"])
def test_rail_reached_through_the_via_stack(tmp_path, capsys, top):
    # Cut the VDD rail back to x 0..0.1: the ntap's Cont has a Metal1 island that reaches it
    # only up through the stack to `top` (pads on each metal below it) and down again.
    shapes, texts = tie_cell()
    shapes = [s for s in shapes if s[1] != VDD_RAIL]
    shapes += [("Metal1.drawing", (0, 4800, 100, 5280)), ("Metal1.drawing", (140, 4940, 340, 5140))]
    stack = tc.METALS[:tc.METALS.index(top) + 1]
    for i, m in enumerate(stack[1:]):
        pads = ([(-200, 4700, 400, 5300)] if m == top
                else [(0, 4950, 100, 5150), (150, 4950, 350, 5150)])
        shapes += [(f"{m}.drawing", b) for b in pads]
        shapes += [(f"{tc.VIAS[i]}.drawing", (200, 5000, 300, 5100)),
                   (f"{tc.VIAS[i]}.drawing", (10, 5000, 90, 5100))]
    texts = [("Metal1.text", "VDD", 50, 5040), ("Metal1.text", "VSS", 240, 0)]
    code, out, _ = check_cell(tmp_path, capsys, shapes, texts)
    assert code == 0, out
    # Each via missing in turn
    for i in range(len(stack) - 1):
        cut = [s for s in shapes if s != (f"{tc.VIAS[i]}.drawing", (10, 5000, 90, 5100))]
        code, out, _ = check_cell(tmp_path, capsys, cut, texts)
        assert code == 1 and "no Cont of its own reaches VDD" in out, (top, i)


def test_ties_not_joined_through_the_well(tmp_path, capsys):
    # Second ntap on an island
    shapes, texts = tie_cell()
    shapes += [("Activ.drawing", (1000, 4890, 1480, 5190)),
               ("Cont.drawing", (1160, 4960, 1320, 5120)),
               ("Metal1.drawing", (1140, 4940, 1340, 5140)),
               ("NWell.drawing", (-240, 2520, 1720, 5430))]
    code, out, _ = check_cell(tmp_path, capsys, shapes, texts)
    assert code == 1
    assert fails(out)[0] == ("tie_contacts: FAIL t: ntap at x 1..1.48 y 4.89..5.19: no Cont of its "
                             "own reaches VDD: Cont at 1.24,5.04 on a net with no label")


ISLAND = ("Metal1.drawing", (1140, 4940, 1340, 5140))  # a pad on no rail


@pytest.mark.parametrize("good_left", [True, False])
def test_one_own_cont_on_the_rail_is_enough_in_either_order(tmp_path, capsys, good_left):
    # Two Conts: rail, island
    rail_x, island_x = (0, 1000) if good_left else (1000, 0)
    shapes = [("NWell.drawing", (-240, 2520, 1720, 5430)), ("pSD.drawing", (-30, -180, 1510, 180)),
              ("Activ.drawing", (0, 4890, 1480, 5190)), ("Activ.drawing", (0, -150, 1480, 150)),
              ("Cont.drawing", (160, -80, 320, 80)), ("Metal1.drawing", (0, -240, 1480, 240)),
              ("Cont.drawing", (rail_x + 160, 4960, rail_x + 320, 5120)),
              ("Metal1.drawing", (rail_x, 4800, rail_x + 480, 5280)),
              ("Cont.drawing", (island_x + 160, 4960, island_x + 320, 5120)),
              ("Metal1.drawing", (island_x + 140, 4940, island_x + 340, 5140))]
    texts = [("Metal1.text", "VDD", rail_x + 240, 5040), ("Metal1.text", "VSS", 240, 0)]
    code, out, _ = check_cell(tmp_path, capsys, shapes, texts)
    assert code == 0, out


@pytest.mark.parametrize("vss_left", [True, False])
def test_no_own_cont_on_the_rail_names_each_in_either_order(tmp_path, capsys, vss_left):
    # Conts on VSS and island
    vss_x, island_x = (0, 1000) if vss_left else (1000, 0)
    shapes = [("NWell.drawing", (-240, 2520, 1720, 5430)), ("pSD.drawing", (-30, -180, 1510, 180)),
              ("Activ.drawing", (0, 4890, 1480, 5190)), ("Activ.drawing", (0, -150, 1480, 150)),
              ("Cont.drawing", (160, -80, 320, 80)), ("Metal1.drawing", (0, -240, 1480, 240)),
              ("Cont.drawing", (vss_x + 160, 4960, vss_x + 320, 5120)),
              ("Metal1.drawing", (vss_x + 140, 240, vss_x + 340, 5140)),
              ("Cont.drawing", (island_x + 160, 4960, island_x + 320, 5120)),
              ("Metal1.drawing", (island_x + 140, 4940, island_x + 340, 5140)),
              ("Metal1.drawing", (1600, 4800, 1700, 5280))]
    texts = [("Metal1.text", "VDD", 1650, 5040), ("Metal1.text", "VSS", 700, 0)]
    code, out, _ = check_cell(tmp_path, capsys, shapes, texts)
    assert code == 1
    (line,) = [f for f in fails(out) if "ntap at" in f]
    assert f"Cont at {(vss_x + 240) / 1000:g},5.04 on VSS" in line
    assert f"Cont at {(island_x + 240) / 1000:g},5.04 on a net with no label" in line


@pytest.mark.parametrize("bad_left", [True, False])
def test_of_two_ties_only_the_bad_one_is_named_in_either_order(tmp_path, capsys, bad_left):
    # Two ptaps, one without Cont
    bad, good = (0, 1000) if bad_left else (1000, 0)
    shapes = [("pSD.drawing", (-30, -180, 1510, 180)), ("Metal1.drawing", (0, -240, 1480, 240)),
              ("Metal1.drawing", (0, 4800, 1480, 5280)),
              ("Activ.drawing", (bad, -150, bad + 480, 150)),
              ("Activ.drawing", (good, -150, good + 480, 150)),
              ("Cont.drawing", (good + 160, -80, good + 320, 80))]
    texts = [("Metal1.text", "VDD", 240, 5040), ("Metal1.text", "VSS", 240, 0)]
    code, out, _ = check_cell(tmp_path, capsys, shapes, texts)
    assert code == 1
    x0, x1 = f"{bad / 1000:g}", f"{(bad + 480) / 1000:g}"
    assert fails(out)[:-1] == [f"tie_contacts: FAIL t: ptap at x {x0}..{x1} y -0.15..0.15: "
                               "no Cont of its own inside the tie"]


def test_gate_poly_splits_a_tie_and_is_no_tie(tmp_path, capsys):
    # Lay GatPoly across the substrate tie between its Cont and its right half: that half is
    # a tie of its own, with no Cont.
    shapes, texts = tie_cell()
    shapes += [("GatPoly.drawing", (340, -300, 470, 300))]
    code, out, _ = check_cell(tmp_path, capsys, shapes, texts)
    assert code == 1
    assert "ptap at x 0.47..0.48 y -0.15..0.15: no Cont of its own inside the tie" in out


def test_nsd_block_and_psd_decide_the_kind(tmp_path, capsys):
    # nSD.block over the NWell tie makes it no N+ Activ (the kit's nactiv): no ntap left;
    # pSD over it makes it P+ in NWell, no tie either.
    for layer in ("nSD.block", "pSD.drawing"):
        shapes, texts = tie_cell()
        shapes += [(layer, NTIE)]
        code, out, _ = check_cell(tmp_path, capsys, shapes, texts, "t", "--expect-ties", "t")
        assert code == 1
        assert "t: t: expected at least one ntap and one ptap, found 0 ntap, 1 ptap" in out, layer


@pytest.mark.parametrize("kw,found", [({"ptie": False}, "1 ntap, 0 ptap"),
                                      ({"ntie": False}, "0 ntap, 1 ptap")])
def test_expected_ties_missing_fail(tmp_path, capsys, kw, found):
    shapes, texts = tie_cell(**kw)
    code, out, _ = check_cell(tmp_path, capsys, shapes, texts, "t", "--expect-ties", "x,t")
    assert code == 1
    assert f"tie_contacts: FAIL t: t: expected at least one ntap and one ptap, found {found}" in out
    assert "tie_contacts: FAIL expected cell x with ties: in none of the files" in out
    # Without --expect-ties: passes
    code, out, _ = check_cell(tmp_path, capsys, shapes, texts)
    assert code == 0


def test_cell_without_ties_passes_with_0_ties(tmp_path, capsys):
    shapes, texts = tie_cell(ntie=False, ptie=False, ncont=False, pcont=False)
    code, out, _ = check_cell(tmp_path, capsys, shapes, texts)
    assert code == 0
    assert "tie_contacts: ok t (0 ties)" in out


def test_vdd_and_vss_on_one_net_fails(tmp_path, capsys):
    shapes, texts = tie_cell()
    shapes += [("Metal1.drawing", (0, 240, 100, 4800))]
    code, out, _ = check_cell(tmp_path, capsys, shapes, texts)
    assert code == 1
    assert "tie_contacts: FAIL t: VDD and VSS labels are on one net" in out


@pytest.mark.parametrize("y,code", [(-240, 0), (-241, 2), (-1000, 2)])
def test_a_label_names_only_metal_under_it(tmp_path, capsys, y, code):
    # Put the VSS text on the rail's bottom edge, one dbu below it, far below: as in the
    # kit's LVS, only metal under a label is named.
    shapes, texts = tie_cell()
    texts = [texts[0], ("Metal1.text", "VSS", 240, y)]
    got, _, err = check_cell(tmp_path, capsys, shapes, texts)
    assert got == code, err
    assert code == 0 or "no VSS label on metal" in err


# --- A block ----------------------------------------------------------------

GOOD = tie_cell()
NO_PCONT = tie_cell(pcont=False)
NO_NCONT = tie_cell(ncont=False)
TOP_TEXTS = [("Metal1.text", "VDD", 10, 5040), ("Metal1.text", "VSS", 10, 0)]


@pytest.mark.parametrize("tap_left", [True, False])
@pytest.mark.parametrize("bad,kind,y", [(NO_PCONT, "ptap", "-0.15..0.15"),
                                        (NO_NCONT, "ntap", "4.89..5.19")])
def test_block_contactless_tap_abutting_a_good_biasend_fails(tmp_path, capsys, tap_left, bad,
                                                              kind, y):
    # Abut the cells: their tie Activ merges across the shared edge, but the biasend's Cont
    # is not the tap's.
    tx, bx = (0, W) if tap_left else (W, 0)
    path = write_block(tmp_path / "b.gds", "blk", {"tap": bad, "biasend": GOOD},
                       [("tap", tx, 0), ("biasend", bx, 0)], texts=TOP_TEXTS)
    code, out, _ = run(capsys, "--block", path, "--top", "blk", "--expect-ties", "tap,biasend")
    assert code == 1
    x = f"{tx / 1000:g}"
    assert fails(out) == [
        f"tie_contacts: FAIL blk: instance tap@{x},0 of tap: {kind} at x {x}..{(tx + W) / 1000:g} "
        f"y {y}: no Cont of its own inside the tie",
        "tie_contacts: FAIL blk (2 instances, 4 ties)"]


def test_block_instance_named_by_its_property(tmp_path, capsys):
    # Magic's use id: property 61
    layout = db.Layout()
    layout.dbu = DBU
    top, tap = layout.create_cell("blk"), layout.create_cell("tap")
    draw(layout, tap, *NO_NCONT)
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, 0)),
               layout.properties_id([[61, "tap_7"]]))
    draw(layout, top, [], TOP_TEXTS)
    layout.write(str(tmp_path / "b.gds"))
    code, out, _ = run(capsys, "--block", tmp_path / "b.gds", "--top", "blk")
    assert code == 1
    assert "tie_contacts: FAIL blk: instance tap_7 of tap: ntap at x 0..0.48 y 4.89..5.19" in out


def test_block_good_row_passes(tmp_path, capsys):
    path = write_block(tmp_path / "b.gds", "blk", {"tap": GOOD, "biasend": GOOD},
                       [("biasend", 0, 0), ("tap", W, 0), ("biasend", 2 * W, 0)], texts=TOP_TEXTS)
    code, out, _ = run(capsys, "--block", path, "--top", "blk", "--expect-ties", "tap,biasend")
    assert code == 0, out
    assert out.splitlines()[-1] == "tie_contacts: ok blk (3 instances, 6 ties)"


def test_block_nested_and_mirrored_instances(tmp_path, capsys):
    # Tap in a mirrored row
    layout = db.Layout()
    layout.dbu = DBU
    top, row, tap = (layout.create_cell(n) for n in ("blk", "row", "tap"))
    draw(layout, tap, *NO_PCONT)
    row.insert(db.CellInstArray(tap.cell_index(), db.Trans(960, 0)))
    top.insert(db.CellInstArray(row.cell_index(), db.Trans(db.Trans.M0, 0, 10080)))
    draw(layout, top, [("Metal1.drawing", (0, 4800, 2000, 5280)),
                       ("Metal1.drawing", (0, 9840, 2000, 10320))],
         [("Metal1.text", "VDD", 10, 5040), ("Metal1.text", "VSS", 10, 10080)])
    layout.write(str(tmp_path / "b.gds"))
    code, out, _ = run(capsys, "--block", tmp_path / "b.gds", "--top", "blk")
    assert code == 1
    assert ("tie_contacts: FAIL blk: instance row@0,10.08/tap@0.96,0 of tap: ptap at "
            "x 0.96..1.44 y 9.93..10.23: no Cont of its own inside the tie") in out


def test_block_cell_label_does_not_stand_in_for_the_supply(tmp_path, capsys):
    # Tap apart from labelled rails
    path = write_block(tmp_path / "b.gds", "blk", {"tap": GOOD, "biasend": GOOD},
                       [("biasend", 0, 0), ("tap", 2 * W, 0)], texts=TOP_TEXTS)
    code, out, _ = run(capsys, "--block", path, "--top", "blk")
    assert code == 1
    got = fails(out)
    assert len(got) == 3 and all("instance tap@0.96,0 of tap" in f for f in got[:2])
    assert "Cont at 1.2,5.04 on a net with no label" in got[0]
    # Read as a cell, every text counts, the tap's own labels too.
    os.rename(path, tmp_path / "blk.gds")
    code, out, _ = run(capsys, "--cell", tmp_path / "blk.gds")
    assert code == 0, out


def test_block_without_top_labels_cannot_be_checked(tmp_path, capsys):
    path = write_block(tmp_path / "b.gds", "blk", {"tap": GOOD}, [("tap", 0, 0)])
    code, _, err = run(capsys, "--block", path, "--top", "blk")
    assert code == 2
    assert "blk: no VDD label on metal (the top cell's own texts" in err


def test_block_expected_cell_absent_fails(tmp_path, capsys):
    path = write_block(tmp_path / "b.gds", "blk", {"tap": GOOD}, [("tap", 0, 0)], texts=TOP_TEXTS)
    code, out, _ = run(capsys, "--block", path, "--top", "blk", "--expect-ties", "tap,biasend")
    assert code == 1
    assert "tie_contacts: FAIL blk: expected cell biasend with ties: not in blk" in out


# --- The built cells --------------------------------------------------------

# Cells that carry their own ties
TIED = ("tap", "biasend", "ant_1f", "ant_2f", "ant_3f")


def test_built_tied_cells_pass():
    r = subprocess.run([sys.executable, str(CLI), "--expect-ties", ",".join(TIED), "--cell",
                        *(str(GDS / f"{name}.gds") for name in TIED)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    for name in TIED:
        assert f"tie_contacts: ok {name} (1 ntap, 1 ptap; 2 ties in all)" in r.stdout


def test_built_bias_array_passes_as_a_block(capsys):
    code, out, _ = run(capsys, "--block", GDS / "bias_array.gds", "--top", "bias_array",
                       "--expect-ties", ",".join(TIED))
    assert code == 0, out
    # One tap, two biasends and the three antenna cells
    assert "tie_contacts: ok bias_array (6 instances, 12 ties)" in out


# --- Unreadable inputs ------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    code, _, err = run(capsys, "--cell", tmp_path / "none.gds")
    assert code == 2 and "none.gds: file not found" in err


@pytest.mark.parametrize("data", [b"not a layout\n", b"", None])
def test_garbled_file(tmp_path, capsys, data):
    path = tmp_path / "t.gds"
    if data is None:  # a real GDS cut short
        write_cell(path, *GOOD)
        data = path.read_bytes()[:200]
    path.write_bytes(data)
    code, _, err = run(capsys, "--cell", path)
    assert code == 2 and "cannot read as GDS" in err


def test_missing_top_cell(tmp_path, capsys):
    path = write_cell(tmp_path / "t.gds", *GOOD)
    os.rename(path, tmp_path / "u.gds")
    code, _, err = run(capsys, "--cell", tmp_path / "u.gds")
    assert code == 2 and "no top cell named u (top cells: t)" in err
    code, _, err = run(capsys, "--block", tmp_path / "u.gds", "--top", "blk")
    assert code == 2 and "no top cell named blk" in err


def test_one_unreadable_file_of_several_exits_2(tmp_path, capsys):
    good = write_cell(tmp_path / "t.gds", *GOOD)
    code, out, _ = run(capsys, "--cell", good, tmp_path / "none.gds")
    assert code == 2 and "1 not checked" in out


def test_missing_label_layer(tmp_path, capsys):
    # No Metal1.text layer
    code, _, err = check_cell(tmp_path, capsys, *tie_cell(labels=False))
    assert code == 2 and "no VDD label on metal" in err


def test_missing_kit_layer(tmp_path):
    # Kit without Cont.drawing
    lyp = Path(files.kit_root()) / files.LAYER_PROPERTIES
    fake = tmp_path / "pdk"
    (fake / files.DEFAULT_KIT / files.LAYER_PROPERTIES).parent.mkdir(parents=True)
    text = lyp.read_text()
    cut = text.replace("<name>Cont.drawing</name>", "<name>Cont.gone</name>")
    assert cut != text
    (fake / files.DEFAULT_KIT / files.LAYER_PROPERTIES).write_text(cut)
    path = write_cell(tmp_path / "t.gds", *GOOD)
    env = dict(os.environ, PDK_ROOT=str(fake))
    r = subprocess.run([sys.executable, str(CLI), "--cell", path], capture_output=True, text=True,
                       env=env)
    assert r.returncode == 2
    assert "expected one layer Cont.drawing, found 0" in r.stderr


def test_missing_klayout_module(tmp_path):
    shadow = tmp_path / "shadow" / "klayout"
    shadow.mkdir(parents=True)
    (shadow / "__init__.py").write_text("raise ImportError('hidden for the test')\n")
    env = dict(os.environ, PYTHONPATH=str(tmp_path / "shadow"))
    r = subprocess.run([sys.executable, str(CLI), "--cell", "x.gds"], capture_output=True,
                       text=True, env=env)
    assert r.returncode == 2 and "no klayout module" in r.stderr


@pytest.mark.parametrize("args", [["--block", "b.gds"], ["--cell", "t.gds", "--top", "t"],
                                  ["--expect-ties", "tap,,biasend", "--cell", "t.gds"], []])
def test_bad_command_line(args, capsys):
    with pytest.raises(SystemExit) as e:
        tc.main(args)
    assert e.value.code == 2
