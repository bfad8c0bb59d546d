# ==========================================================================
# test_template_cells.py   Row cells against the template: one grid step off
# ==========================================================================

# Write the GDS files at test time with KLayout's Python module; the command line runs in
# this same interpreter, which therefore needs klayout.

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db  # an error, never a skip
import pytest

ROOT = Path(__file__).resolve().parents[1]
CLI = ROOT / "checks" / "template_cells.py"
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "template"))
import layout_files as files  # noqa: E402
import template_cells as tc  # noqa: E402
from check_template import read_kit  # noqa: E402

LABEL = {"vss": "VSS rail", "vdd": "VDD rail", "bias": "bias line",
         "psd_vss": "pSD VSS band", "psd_p": "pSD PMOS band"}


@pytest.fixture(scope="module")
def kit():
    dbu = 1.0 / read_kit()["dbu"]  # tech LEF DATABASE MICRONS
    template = files.read_template()
    grid = files.read_rules(("grid",))["grid"]
    return {"dbu": dbu, "t": tc.template_dbu(template, dbu), "layers": files.read_layers(tc.LAYERS),
            "site_w": tc.to_dbu(template["site_w"], dbu, "site_w"),
            "g": tc.to_dbu(grid, dbu, "grid"), "step": files.um(grid)}


def frame(kit, sites=1):
    """Every row cell's template shapes, [layer, [x0, y0, x1, y1]] in dbu, mutable."""
    t = kit["t"]
    w = sites * kit["site_w"]
    h, r, b = t["row_h"], t["rail_w"] // 2, t["bias_w"] // 2
    ext = t["nwell_x_ext"]
    return {
        "boundary": ["prBoundary", [0, 0, w, h]],
        "vss": ["Metal1", [0, -r, w, r]],
        "vdd": ["Metal1", [0, h - r, w, h + r]],
        "bias": ["Metal2", [0, t["bias_y"] - b, w, t["bias_y"] + b]],
        "psd_vss": ["pSD", [0, t["psd_vss_y0"], w, t["psd_vss_y1"]]],
        "psd_p": ["pSD", [0, t["psd_p_y0"], w, t["psd_p_y1"]]],
        "nwell": ["NWell", [-ext, t["nwell_y0"], w + ext, t["nwell_y1"]]],
    }


def write(kit, path, shapes, extra=(), cell="cell"):
    ly = db.Layout()
    ly.dbu = kit["dbu"]
    top = ly.create_cell(cell)
    for layer, box in list(shapes.values()) + list(extra):
        top.shapes(ly.layer(*kit["layers"][layer])).insert(db.Box(*box))
    ly.write(str(path))
    return path


@pytest.fixture
def check(kit, tmp_path, capsys):
    """Write one cell and run the check in this process: (exit code, printed lines)."""
    def run(shapes, extra=()):
        path = write(kit, tmp_path / "cell.gds", shapes, extra)
        capsys.readouterr()
        rc = tc.main([str(path)])
        got = capsys.readouterr()
        return rc, got.out + got.err
    return run


def cli(*args, **env):
    """The CLI in a subprocess of this interpreter, for the exit codes."""
    return subprocess.run([sys.executable, str(CLI), *map(str, args)], capture_output=True,
                          text=True, timeout=120, env=dict(os.environ, **env))


# --- Passing cells ----------------------------------------------------------

@pytest.mark.parametrize("sites", [1, 3])
def test_clean_cell_passes(kit, check, sites):
    rc, out = check(frame(kit, sites))
    assert rc == 0, out
    width = files.um(sites * kit["site_w"] * kit["dbu"])
    assert f"cell: ok, width {width} um: rails, bias line, pSD bands and NWell match" in out


def test_device_shapes_beside_bands_pass(kit, check):
    t, g = kit["t"], kit["g"]
    s = frame(kit, 3)
    w, r, h = 3 * kit["site_w"], t["rail_w"] // 2, t["row_h"]
    bias = s["bias"][1]
    extra = [
        ("Metal1", [20 * g, r, 40 * g, r + 300 * g]),                       # strap up from VSS
        ("Metal1", [60 * g, h - r - 300 * g, 80 * g, h - r]),               # strap down from VDD
        ("Metal1", [0, r + g, w - g, r + 2 * g]),                           # a step off the rail
        ("Metal2", [10 * g, bias[3], 50 * g, bias[3] + 40 * g]),            # pad on the bias line
        ("Metal2", [0, bias[1] - 40 * g, w - g, bias[1]]),                  # width less a step
        ("pSD", [-6 * g, t["psd_vss_y0"], w + 6 * g, t["psd_vss_y1"]]),     # past the sides (tap)
        ("pSD", [30 * g, t["psd_p_y0"] - 20 * g, 70 * g, t["psd_p_y0"]]),   # below the PMOS band
    ]
    rc, out = check(s, extra)
    assert rc == 0, out


# --- Bands ------------------------------------------------------------------

@pytest.mark.parametrize("band", list(LABEL))
@pytest.mark.parametrize("edge,index", [("bottom", 1), ("top", 3)])
@pytest.mark.parametrize("step", [-1, 1])
def test_band_edge_one_step_off_fails(kit, check, band, edge, index, step):
    s = frame(kit)
    s[band][1][index] += step * kit["g"]
    rc, out = check(s)
    assert rc == 1, out
    if (edge == "top") == (step > 0):  # moved out, past the edge
        assert f"cell: {LABEL[band]} ({s[band][0]}) {edge} edge: " in out, out
        assert "spans the full cell width" in out and f"{kit['step']} um outside" in out, out
    else:  # moved in, rectangle uncovered
        assert f"cell: {LABEL[band]} ({s[band][0]}): " in out, out
        assert f"{edge} edge {kit['step']} in" in out, out


@pytest.mark.parametrize("band", list(LABEL))
@pytest.mark.parametrize("end,index,step", [("left", 0, 1), ("right", 2, -1)])
def test_band_one_step_short_fails(kit, check, band, end, index, step):
    s = frame(kit)
    s[band][1][index] += step * kit["g"]
    rc, out = check(s)
    assert rc == 1, out
    assert f"cell: {LABEL[band]}" in out and f"{end} end short by {kit['step']}" in out, out


@pytest.mark.parametrize("axis,says", [((0, 2), ["left end short by {}"]),
                                       ((1, 3), ["bottom edge {} in", "top edge: Metal2 spans"])])
def test_bias_line_moved_one_step_fails(kit, check, axis, says):
    s = frame(kit)
    for i in axis:
        s["bias"][1][i] += kit["g"]
    rc, out = check(s)
    assert rc == 1 and all(f.format(kit["step"]) in out for f in says), out


def test_band_not_drawn_fails(kit, check):
    # Other pSD band only
    s = frame(kit)
    del s["psd_p"]
    rc, out = check(s)
    assert rc == 1 and "pSD PMOS band (pSD): does not cover" in out, out
    assert "not drawn at all" in out, out


def test_band_widened_by_less_than_a_step_fails(kit, check):
    # One dbu past, off grid
    s = frame(kit)
    s["bias"][1][3] += 1
    rc, out = check(s)
    assert rc == 1 and "bias line (Metal2) top edge" in out, out


@pytest.mark.parametrize("rail,index,step,word", [("vss", 1, -1, "below"), ("vdd", 3, 1, "above")])
def test_metal1_past_rail_outer_edge_fails(kit, check, rail, index, step, word):
    # Use a small shape, not the full width: nothing may reach into the flipped neighbour row.
    g = kit["g"]
    y = frame(kit)[rail][1][index]
    box = [10 * g, min(y, y + step * g), 20 * g, max(y, y + step * g)]
    rc, out = check(frame(kit), [("Metal1", box)])
    assert rc == 1 and f"{word} the rail's outer edge" in out, out


# --- NWell, boundary --------------------------------------------------------

@pytest.mark.parametrize("edge,index", [("left", 0), ("bottom", 1), ("right", 2), ("top", 3)])
@pytest.mark.parametrize("step", [-1, 1])
def test_nwell_edge_one_step_off_fails(kit, check, edge, index, step):
    s = frame(kit)
    s["nwell"][1][index] += step * kit["g"]
    rc, out = check(s)
    assert rc == 1 and f"cell: NWell {edge} edge" in out and f"{kit['step']} um" in out, out


def test_nwell_not_one_rectangle_fails(kit, check):
    # Second NWell, a step right
    s = frame(kit)
    _, y0, x1, y1 = s["nwell"][1]
    g = kit["g"]
    rc, out = check(s, [("NWell", [x1 + g, y0, x1 + 2 * g, y1])])
    assert rc == 1 and "cell: NWell: 2 polygon(s), not the template rectangle" in out, out
    outside = files.um(2 * g * kit["dbu"])
    assert "cell: NWell right edge: " in out and f"({outside} um outside)" in out, out


def test_bands_follow_the_boundary(kit, check):
    # Boundary one step right
    s = frame(kit)
    s["boundary"][1][0] += kit["g"]
    s["boundary"][1][2] += kit["g"]
    rc, out = check(s)
    step = kit["step"]
    assert rc == 1 and "VSS rail (Metal1): does not cover" in out, out
    assert f"right end short by {step}" in out, out
    assert f"left end: Metal1 reaches {step} um past the cell's left side" in out, out
    assert "cell: NWell left edge: " in out and f"({step} um outside)" in out, out


def test_boundary_not_one_rectangle_fails(kit, check):
    s = frame(kit)
    w, h = s["boundary"][1][2], s["boundary"][1][3]
    rc, out = check(s, [("prBoundary", [w, 0, 2 * w, h])])
    assert rc == 1 and "cell: boundary (prBoundary): " in out, out
    assert "cell: bands and NWell: not checked: no usable cell width from the boundary" in out


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "pSD", "NWell", "prBoundary"])
def test_missing_layer_fails(kit, check, layer):
    s = {k: v for k, v in frame(kit).items() if v[0] != layer}
    rc, out = check(s)
    assert rc == 1 and f"no {layer} (" in out, out


# --- Cannot run: exit 2 -----------------------------------------------------

def test_missing_file_exits_2(tmp_path):
    r = cli(tmp_path / "nothere.gds")
    assert r.returncode == 2 and "nothere.gds: cannot check: file not found" in r.stderr


def test_garbled_gds_exits_2(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream" * 8)
    r = cli(path)
    assert r.returncode == 2 and "cell.gds: cannot check: cannot read" in r.stderr, r.stderr


def test_missing_top_cell_exits_2(kit, tmp_path):
    path = write(kit, tmp_path / "cell.gds", frame(kit), cell="other")
    r = cli(path)
    assert r.returncode == 2 and "no top cell named cell" in r.stderr, r.stderr


def test_missing_template_key_exits_2(kit, tmp_path):
    path = write(kit, tmp_path / "cell.gds", frame(kit))
    tpl = tmp_path / "isotap.tcl"
    text = (ROOT / "template" / "isotap.tcl").read_text()
    tpl.write_text("".join(l for l in text.splitlines(True) if not l.startswith("set tpl(bias_y)")))
    r = cli("--template", tpl, path)
    assert r.returncode == 2 and "bias_y" in r.stderr, r.stderr


def test_no_kit_exits_2(kit, tmp_path):
    path = write(kit, tmp_path / "cell.gds", frame(kit))
    r = cli(path, PDK_ROOT=str(tmp_path))
    assert r.returncode == 2 and "kit folder not found" in r.stderr, r.stderr


def test_template_value_off_the_dbu_grid_exits_2(kit, tmp_path):
    # Half a dbu off
    path = write(kit, tmp_path / "cell.gds", frame(kit))
    text = (ROOT / "template" / "isotap.tcl").read_text()
    value = files.um((kit["t"]["bias_y"] + 0.5) * kit["dbu"], 1.0)
    tpl = tmp_path / "isotap.tcl"
    tpl.write_text("".join(f"set tpl(bias_y) {value}\n" if l.startswith("set tpl(bias_y)")
                           else l for l in text.splitlines(True)))
    r = cli("--template", tpl, path)
    assert r.returncode == 2, r.stdout + r.stderr
    assert (f"cell.gds: cannot check: template key bias_y = {value} um is not a whole number "
            "of database units") in r.stderr, r.stderr


@pytest.mark.parametrize("damage", ["cut", "empty"])
def test_garbled_layer_properties_exit_2(kit, tmp_path, damage):
    # Kit copy, .lyp damaged
    real = Path(files.kit_root())
    fake = tmp_path / "pdk" / files.DEFAULT_KIT
    for rel in (files.RULE_DECK, files.LAYER_PROPERTIES):
        (fake / rel).parent.mkdir(parents=True, exist_ok=True)
    (fake / files.RULE_DECK).write_bytes((real / files.RULE_DECK).read_bytes())
    text = (real / files.LAYER_PROPERTIES).read_text()
    (fake / files.LAYER_PROPERTIES).write_text(text[:len(text) // 2] if damage == "cut" else "")
    path = write(kit, tmp_path / "cell.gds", frame(kit))
    r = cli(path, PDK_ROOT=str(tmp_path / "pdk"))
    assert r.returncode == 2, r.stdout + r.stderr
    assert "sg13g2.lyp: cannot read" in r.stderr, r.stderr


def test_one_bad_cell_among_clean_ones_exits_1(kit, tmp_path):
    good = write(kit, tmp_path / "good.gds", frame(kit), cell="good")
    s = frame(kit)
    s["vdd"][1][1] -= kit["g"]
    bad = write(kit, tmp_path / "bad.gds", s, cell="bad")
    r = cli(good, bad)
    assert r.returncode == 1 and "good: ok" in r.stdout and "bad: VDD rail" in r.stdout, r.stdout


# --- Built cells ------------------------------------------------------------

def test_built_cells_pass():
    # Fail, never skip, when no view is built: make test builds the views before pytest.
    gds = sorted(p for p in (ROOT / "build" / "gds").glob("*.gds") if p.name != "bias_array.gds")
    assert gds, "no build/gds/*.gds: build the views first (make views)"
    r = cli(*gds)
    assert r.returncode == 0, r.stdout + r.stderr
    for p in gds:
        assert f"{p.stem}: ok" in r.stdout, r.stdout


@pytest.mark.parametrize("band,index,side", [("bias", 2, "right"), ("bias", 0, "left"),
                                              ("vss", 0, "left"), ("vdd", 2, "right")])
def test_metal_one_step_past_a_side_fails(kit, check, band, index, side):
    # Rectangle covered, end overreaching
    s = frame(kit)
    s[band][1][index] += (1 if side == "right" else -1) * kit["g"]
    rc, out = check(s)
    assert rc == 1, out
    assert f"cell: {LABEL[band]} ({s[band][0]}) {side} end: " in out, out
