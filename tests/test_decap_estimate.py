# ==========================================================================
# test_decap_estimate.py   Decap estimate check: window, worst, bad inputs
# ==========================================================================

# Draw the stand-in decaps in GDS files with KLayout's Python module, layer numbers from the
# kit; the command line runs in this same interpreter, which therefore needs klayout.

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db  # an error, never a skip
import pytest

ROOT = Path(__file__).resolve().parents[1]
CLI = ROOT / "checks" / "decap_estimate.py"
sys.path.insert(0, str(ROOT / "checks"))
import decap_estimate as de  # noqa: E402
import layout_files as files  # noqa: E402

LAYERS = files.read_layers(de.LAYERS)
KIT = files.kit_root()
CORNERS = {"tt": "tt", "ss_hot": "ss"}   # corner: process, as signoff/isotap.limits.toml
EPS0 = 8.8541878128e-12                  # F/m
HEADER = "cell,corner,node,cap_ff,i_pa,ff_per_na"

# Stand-in decap, dbu 0.001: a PMOS gate 1.0 x 1.3 um in NWell and pSD, an NMOS gate
# 0.5 x 0.4 um outside both
FRAME = [("NWell", (0, 2520, 1920, 5430)), ("pSD", (0, 2520, 1920, 4860))]
PMOS = [("Activ", (200, 3000, 1700, 4300)), ("GatPoly", (300, 2800, 1300, 4500))]
NMOS = [("Activ", (200, 1000, 1700, 1400)), ("GatPoly", (300, 900, 800, 1500))]
AREA = {"PMOS": 1.0 * 1.3, "NMOS": 0.5 * 0.4}


# --- Inputs -----------------------------------------------------------------
def write_gds(folder, name, shapes=FRAME + PMOS + NMOS):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{name}.gds"))


def estimate(process):
    """The stand-in's Cox x area at a process corner, from the check's own reading of the kit."""
    cox = de.read_cox(process, KIT)
    return AREA["PMOS"] * cox["PMOS"] + AREA["NMOS"] * cox["NMOS"]


def library(cells):
    """A cells/library.tcl whose row cells are all VDD decaps."""
    return (f"set library_cells {{{' '.join(cells)}}}\nset library_arrays {{}}\n"
            f"set library_decaps {{{' '.join(f'{cell} VDD' for cell in cells)}}}\n")


def setup(tmp_path, ratios, gds=None, edit=None):
    """Library, GDS and study of cells {name: {corner: ratio}}; the check's arguments."""
    gds = list(ratios) if gds is None else gds
    (tmp_path / "library.tcl").write_text(library(ratios))
    for cell in gds:
        write_gds(tmp_path / "gds", cell)
    rows = [HEADER]
    for cell, at in ratios.items():
        for corner, ratio in at.items():
            cap = ratio * estimate(CORNERS[corner])
            rows.append(f"{cell},{corner},VDD,{cap!r},1000,{cap!r}")
    text = "\n".join(rows) + "\n"
    (tmp_path / "decap.csv").write_text(edit(text) if edit else text)
    return ["--study", tmp_path / "decap.csv", "--gds-dir", tmp_path / "gds",
            "--library", tmp_path / "library.tcl"]


def check(args, env=None):
    r = subprocess.run([sys.executable, CLI, *map(str, args)], capture_output=True, text=True,
                       env=env)
    return r.returncode, r.stdout, r.stderr


def last(out):
    return out.splitlines()[-1]


# --- Window -----------------------------------------------------------------
@pytest.mark.parametrize("ratio,code", [(0.6499, 1), (0.6501, 0), (1.2999, 0), (1.3001, 1)])
def test_window_edges(tmp_path, ratio, code):
    got, out, err = check(setup(tmp_path, {"capa": {"tt": ratio, "ss_hot": 0.75}}))
    assert got == code, out + err
    verdict = "FAIL" if code else "PASS"
    assert re.search(rf"^decap estimate: {verdict} capa tt: study .* ratio {ratio:.4f} ", out, re.M)
    assert "decap estimate: PASS capa ss_hot:" in out
    assert last(out).startswith(f"decap estimate: worst ratio {ratio:.4f} (capa tt)")


def test_sound_decap_passes_with_its_figures(tmp_path):
    code, out, _ = check(setup(tmp_path, {"capa": {"tt": 0.74, "ss_hot": 0.72}}))
    assert code == 0, out
    tt = estimate("tt")
    assert (f"decap estimate: PASS capa tt: study {0.74 * tt:.4g} fF, estimate {tt:.4g} fF "
            f"(PMOS 1.3 um2 x ") in out
    assert "NMOS 0.2 um2 x 15.41 fF/um2), ratio 0.7400 (window 0.65 to 1.3)" in out
    assert last(out) == ("decap estimate: worst ratio 0.7200 (capa ss_hot), 0.0700 inside the "
                         "window 0.65 to 1.3; 0 failed, 0 not read")


def test_doubled_decap_fails(tmp_path):
    code, out, _ = check(setup(tmp_path, {"capa": {"tt": 1.48, "ss_hot": 1.44}}))
    assert code == 1
    assert "decap estimate: FAIL capa tt:" in out and "ratio 1.4800" in out
    assert "0.1800 outside the window" in last(out)


# --- Worst ------------------------------------------------------------------
@pytest.mark.parametrize("order", [("capa", "capb"), ("capb", "capa")])
@pytest.mark.parametrize("ratios,worst,code", [
    ({"capa": 0.72, "capb": 1.26}, "1.2600 (capb tt), 0.0400 inside", 0),
    ({"capa": 0.50, "capb": 1.40}, "0.5000 (capa tt), 0.1500 outside", 1),
])
def test_worst_is_picked_in_either_order(tmp_path, order, ratios, worst, code):
    got, out, _ = check(setup(tmp_path, {c: {"tt": ratios[c], "ss_hot": 0.75} for c in order}))
    assert got == code, out
    assert last(out).startswith(f"decap estimate: worst ratio {worst} the window")


# --- Missing and garbled inputs ---------------------------------------------
def test_missing_gds_fails(tmp_path):
    code, out, _ = check(setup(tmp_path, {"capa": {"tt": 0.74, "ss_hot": 0.74},
                                          "capb": {"tt": 0.74, "ss_hot": 0.74}}, gds=["capa"]))
    assert code == 1
    assert re.search(r"^decap estimate: FAIL capb: no GDS .*capb\.gds$", out, re.M)
    assert "decap estimate: PASS capa tt:" in out


def test_missing_corner_fails(tmp_path):
    drop = lambda t: "".join(line for line in t.splitlines(True) if ",ss_hot," not in line)
    code, out, _ = check(setup(tmp_path, {"capa": {"tt": 0.74, "ss_hot": 0.74}}, edit=drop))
    assert code == 1
    assert "decap estimate: FAIL capa ss_hot: no row in the study" in out


def test_missing_decap_row_fails(tmp_path):
    args = setup(tmp_path, {"capa": {"tt": 0.74, "ss_hot": 0.74}})
    (tmp_path / "library.tcl").write_text(library(["capa", "capb"]))
    write_gds(tmp_path / "gds", "capb")
    code, out, _ = check(args)
    assert code == 1
    assert "decap estimate: FAIL capb tt: no row in the study" in out
    assert "decap estimate: FAIL capb ss_hot: no row in the study" in out


@pytest.mark.parametrize("edit,says", [
    (lambda t: re.sub(r"(capa,tt,VDD,)[^,]+", r"\1abc", t), 'cap_ff: "abc" is not a number'),
    (lambda t: "\n".join(line.rsplit(",", 1)[0] for line in t.splitlines()) + "\n",
     "header is not cell,corner,node,cap_ff,i_pa,ff_per_na"),
    (lambda t: t.replace("capa,tt,VDD,", "capa,tt,VDD,,", 1), "7 fields, expected 6"),
    (lambda t: t.replace("capa,tt,", "capa,nokit,", 1), 'corner "nokit" is no corner'),
    (lambda t: t.replace("capa,tt,VDD", "capa,tt,BIAS", 1),
     'node "BIAS", library_decaps gives VDD'),
    (lambda t: t + "other,tt,VDD,1,1,1\n", 'cell "other" is no decap'),
    (lambda t: t + t.splitlines()[1] + "\n", "capa tt given twice"),
])
def test_garbled_study_exits_2(tmp_path, edit, says):
    code, out, err = check(setup(tmp_path, {"capa": {"tt": 0.74, "ss_hot": 0.74}}, edit=edit))
    assert code == 2, out
    assert says in err


def test_missing_study_exits_2(tmp_path):
    args = setup(tmp_path, {"capa": {"tt": 0.74, "ss_hot": 0.74}})
    (tmp_path / "decap.csv").unlink()
    code, _, err = check(args)
    assert code == 2 and "decap.csv: study: can't read" in err


def test_garbled_gds_exits_2(tmp_path):
    args = setup(tmp_path, {"capa": {"tt": 0.74, "ss_hot": 0.74}})
    (tmp_path / "gds" / "capa.gds").write_text("not a GDS\n")
    code, _, err = check(args)
    assert code == 2 and "capa.gds: cannot read as GDS" in err


LISTS = "set library_cells {capa}\nset library_arrays {}\n"


@pytest.mark.parametrize("text,says", [
    (LISTS + "set library_decaps {capa}\n", "not a list of cell and node pairs"),
    (LISTS + "set library_decaps {capa VSS}\n", 'library_decaps: "capa VSS" is no cell with node'),
    (LISTS + "set library_decaps {capb VDD}\n", "library_decaps: capb is not in library_cells"),
    (LISTS + "set library_decaps {capa VDD capa VDD}\n", "library_decaps: capa named twice"),
    (LISTS + "set library_decaps {}\n", "library_decaps is empty"),
    (LISTS, "library_decaps is not set"),
    ("set library_decaps {capa VDD\n", "missing close-brace"),
])
def test_garbled_library_exits_2(tmp_path, text, says):
    args = setup(tmp_path, {"capa": {"tt": 0.74, "ss_hot": 0.74}})
    (tmp_path / "library.tcl").write_text(text)
    code, _, err = check(args)
    assert code == 2 and says in err, err


@pytest.mark.parametrize("shapes,says", [
    (FRAME[:1] + PMOS + NMOS, "lies in only one of NWell and pSD"),
    (FRAME, "no gate (GatPoly over Activ)"),
    (FRAME + PMOS + NMOS + [("ThickGateOx", (0, 0, 1920, 5040))], "lies under ThickGateOx"),
])
def test_gate_of_no_thin_oxide_type_fails(tmp_path, shapes, says):
    args = setup(tmp_path, {"capa": {"tt": 0.74, "ss_hot": 0.74}})
    write_gds(tmp_path / "gds", "capa", shapes)
    code, out, _ = check(args)
    assert code == 1 and "decap estimate: FAIL capa: " in out and says in out


def test_model_card_without_toxo_exits_2(tmp_path):
    # A kit folder of our own, nokit, whose model card lacks toxo
    kit = tmp_path / "nokit" / "ihp-sg13g2"
    models, tech = kit / de.MODELS, kit / os.path.dirname(files.LAYER_PROPERTIES)
    models.mkdir(parents=True)
    tech.mkdir(parents=True)
    shutil.copy(Path(KIT) / files.LAYER_PROPERTIES, tech)
    shutil.copy(Path(KIT) / de.MODELS / de.CORNER_LIB, models)
    card = (Path(KIT) / de.MODELS / de.MODEL_CARD).read_text(errors="replace")
    stripped = re.sub(r"\btoxo\s*=\s*'[^']*'", "", card)
    assert stripped != card
    (models / de.MODEL_CARD).write_text(stripped)
    args = setup(tmp_path, {"capa": {"tt": 0.74, "ss_hot": 0.74}})
    code, _, err = check(args, env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert code == 2
    assert ".model sg13g2_lv_nmos_psp has no toxo" in err


# --- Hand calculation -------------------------------------------------------
def schematic_areas(path):
    """{"NMOS": um2, "PMOS": um2}: W x L x m of each M line of a CDL schematic."""
    area = {"NMOS": 0.0, "PMOS": 0.0}
    for line in path.read_text().splitlines():
        if not line.upper().startswith("M"):
            continue
        kind = "PMOS" if "sg13_lv_pmos" in line else "NMOS" if "sg13_lv_nmos" in line else None
        assert kind, f"{path}: {line}: not an sg13_lv device"
        # W and L in um: a u suffix, or metres without it
        value = {k.lower(): float(v) * (1e6 if k.lower() in ("w", "l") and not u else 1.0)
                 for k, v, u in re.findall(r"\b(\w+)=([0-9.eE+-]+)(u?)", line)}
        area[kind] += value["w"] * value["l"] * value.get("m", 1)
    return area


def test_cox_per_type_from_the_kit():
    """toxo 2.2404 nm NMOS, 1.9704 nm PMOS, epsroxo 3.9; ss thickens the oxide by 4%."""
    tt, ss = de.read_cox("tt", KIT), de.read_cox("ss", KIT)
    assert tt["NMOS"] == pytest.approx(EPS0 * 3.9 / 2.2404e-9 * 1e3, rel=1e-9)
    assert tt["PMOS"] == pytest.approx(EPS0 * 3.9 / 1.9704e-9 * 1e3, rel=1e-9)
    assert ss["NMOS"] == pytest.approx(tt["NMOS"] / 1.04, rel=1e-9)
    assert ss["PMOS"] == pytest.approx(tt["PMOS"] / 1.04, rel=1e-9)


def test_decap4_estimate_by_hand():
    """Cox x W x L of decap4's schematic at tt against the check's estimate from its GDS."""
    gds = ROOT / "build" / "gds" / "decap4.gds"
    assert gds.is_file(), f"{gds}: build the views first (make views)"
    area = schematic_areas(ROOT / "cells" / "decap4" / "decap4.spice")
    cox = {"NMOS": EPS0 * 3.9 / 2.2404e-9 * 1e3, "PMOS": EPS0 * 3.9 / 1.9704e-9 * 1e3}
    hand = sum(area[k] * cox[k] for k in area)
    # The check's figures
    area_n, area_p = de.gate_areas(gds, LAYERS)
    check_cox = de.read_cox("tt", KIT)
    got = area_n * check_cox["NMOS"] + area_p * check_cox["PMOS"]
    assert area_n == pytest.approx(area["NMOS"], rel=0.01)
    assert area_p == pytest.approx(area["PMOS"], rel=0.01)
    assert got == pytest.approx(hand, rel=0.01)
