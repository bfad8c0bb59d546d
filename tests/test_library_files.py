# ==========================================================================
# test_library_files.py   Liberty, corner and Verilog readers
# ==========================================================================

import math
import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "liberty"
SMALL = CASES / "small.lib"
LIMITS = REPO / "signoff" / "isotap.limits.toml"
sys.path.insert(0, str(REPO / "checks"))
import library_files as lf  # noqa: E402
from cell_library import tcl  # noqa: E402

# Liberty order: the characteriser's
CELLS = tcl(REPO, "source char/cells.tcl\nputs $char_cells\n")[0].split()


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the kit's Liberty can't be read", pytrace=False)
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def edited(tmp_path, old, new, source=SMALL):
    text = source.read_text()
    assert old in text, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def corners_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# --- Liberty files -------------------------------------------------------

def test_kit_liberty_reads():
    kit = lf.Liberty(kit_liberty())
    assert (kit.voltage, kit.temperature) == (1.2, 25.0)
    # sg13g2_inv_1 leakage, pW
    inverter = kit.cells["sg13g2_inv_1"]
    assert inverter.leakage == 63.0032
    assert inverter.entries == [("A&!Y", 82.469), ("!A&Y", 43.5374)]
    # Its cell_rise table
    slews, loads, values = kit.table("sg13g2_inv_1", "Y", "A", "cell_rise")
    assert slews == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert loads == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert values[0][0] == 0.0205647 and values[6][6] == 2.05537
    assert len(values) == 7 and all(len(row) == 7 for row in values)


@pytest.mark.parametrize("corner", lf.read_corners(LIMITS), ids=lambda c: c.name)
def test_project_liberty_reads_at_its_corner(corner):
    for name in corner.libs:
        library = lf.Liberty(REPO / name)
        assert list(library.cells) == CELLS
        assert library.off_corner(corner) is None
        assert lf.corner_of(name, lf.read_corners(LIMITS), LIMITS) == corner
        slews, loads, values = library.table("inv_1", "Y", "A", "cell_fall")
        assert len(values) == len(slews) and len(values[0]) == len(loads)


def test_small_liberty_values_in_pw():
    library = lf.Liberty(SMALL)
    assert library.cells["inv_1"] == lf.Cell("inv_1", 58.0, [("!A", 37.5), ("A", 78.5)])
    assert library.table("inv_1", "Y", "A", "cell_rise") == (
        [0.01, 0.05], [0.001, 0.004, 0.01], [[0.0155, 0.0242, 0.0411], [0.0296, 0.041, 0.0579]])


@pytest.mark.parametrize("old,new,says", [
    ("    }\n  }\n}\n", "    }\n  }\n", "small.lib:45: Liberty syntax"),
    ("  cell (inv_1) {", "  cell (inv_1) {{", "small.lib:16: Liberty syntax"),
    ("      value : 0.0375;", "      value : zz;", 'cell inv_1 leakage_power 1 value: "zz"'),
    ("      value : 0.0375;", "      value : ;", 'cell inv_1 leakage_power 1 value: ";"'),
    ("    cell_leakage_power : 0.058;", "    cell_leakage_power : \"0.058\";",
     'cell inv_1 cell_leakage_power: "0.058" is not a number'),
    ("  nom_temperature : 25;", "  nom_temperature : nan;", "nom_temperature: nan is not finite"),
    ("  nom_temperature : 25;", "  nom_temperature : 25;\n  nom_temperature : 26;",
     "library: nom_temperature given twice"),
    ('  leakage_power_unit : "1nW";', '  leakage_power_unit : "2nW";', "leakage_power_unit"),
    ("  cell (inv_1) {", "  cell (inv_1) {\n  }\n  cell (inv_1) {", "cell inv_1 given twice"),
    ("library (small) {", "cell (small) {", "top group is cell, not library"),
])
def test_garbled_liberty_is_a_read_error(tmp_path, old, new, says):
    with pytest.raises(lf.ReadError) as error:
        lf.Liberty(edited(tmp_path, old, new))
    assert says in str(error.value)


def test_missing_liberty_is_a_read_error(tmp_path):
    with pytest.raises(lf.ReadError, match="none.lib: Liberty: can't read"):
        lf.Liberty(tmp_path / "none.lib")


@pytest.mark.parametrize("old,new,says", [
    ('        related_pin : "A";', '        related_pin : "B";', "0 tables, not one"),
    ('          index_1 ("0.01, 0.05");', '          index_1 ("0.05, 0.01");', "not rising"),
    ('          index_1 ("0.01, 0.05");', '          index_1 ("0.01");', "not rising"),
    ('          index_2 ("0.001, 0.004, 0.01");', '          index_2 ("0.001, 0.004");',
     "values are not 2 x 2"),
    ('"0.0296, 0.0410, 0.0579"', '"0.0296, nan, 0.0579"', "values: nan is not finite"),
    ('"0.0296, 0.0410, 0.0579"', '"0.0296, 0.0410"', "values are not 2 x 3"),
    ('          index_1 ("0.01, 0.05");\n', "", "cell_rise has no index_1"),
])
def test_garbled_table_is_a_read_error(tmp_path, old, new, says):
    library = lf.Liberty(edited(tmp_path, old, new))
    with pytest.raises(lf.ReadError) as error:
        library.table("inv_1", "Y", "A", "cell_rise")
    assert says in str(error.value) and "cell inv_1 pin Y cell_rise from A" in str(error.value)


@pytest.mark.parametrize("value,result", [
    (1, 1.0), (1.5, 1.5), ("2.5", 2.5), ("-3e-2", -0.03), (".5", 0.5), ("nan", math.nan),
])
def test_number_accepts_plain_numbers(value, result):
    got = lf.number(value, "x.lib", "value")
    assert got == result or (math.isnan(got) and math.isnan(result))


@pytest.mark.parametrize("value", ["zz", ";", "1.2.3", "0x10", True, None, ["1"]])
def test_number_refuses_text(value):
    with pytest.raises(lf.ReadError, match="x.lib: value: .* is not a number"):
        lf.number(value, "x.lib", "value")


# --- Corners -------------------------------------------------------------

def test_specification_corners():
    tt, ss_hot = lf.read_corners(LIMITS)
    assert tt == lf.Corner("tt", "tt", 1.2, 25.0, ["lib/isotap_tt_1p20V_25C.lib"], {})
    assert (ss_hot.name, ss_hot.process, ss_hot.vdd, ss_hot.temp) == ("ss_hot", "ss", 1.08, 125.0)
    assert ss_hot.wires == {"res": "wcs", "cap": "wcs"}


CORNER = 'name = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nlib = ["lib/a.lib"]\n'


@pytest.mark.parametrize("text,says", [
    (CORNER.replace('lib = ["lib/a.lib"]', 'lib = ["lib/a.lib"'), "limits: "),
    ("kind = \"cells\"\n", "no [[corner]]"),
    ("corner = [1, 2]\n", "name, process or lib list not read"),
    ("[[corner]]\n" + CORNER.replace('process = "tt"\n', ""), "name, process or lib list"),
    ("[[corner]]\n" + CORNER.replace('["lib/a.lib"]', '"lib/a.lib"'), "name, process or lib"),
    ("[[corner]]\n" + CORNER.replace('["lib/a.lib"]', "[]"), "name, process or lib list"),
    ("[[corner]]\n" + CORNER.replace("vdd = 1.2", 'vdd = "high"'), 'corner tt vdd: "high"'),
    ("[[corner]]\n" + CORNER.replace("temp = 25\n", ""), 'corner tt temp: "None"'),
    ("[[corner]]\n" + CORNER.replace("vdd = 1.2", "vdd = nan"), "corner tt vdd: nan is not"),
    ("[[corner]]\n" + CORNER + "[[corner]]\n" + CORNER, "a corner name given twice"),
])
def test_garbled_corners_are_a_read_error(tmp_path, text, says):
    with pytest.raises(lf.ReadError) as error:
        lf.read_corners(corners_file(tmp_path, text))
    assert says in str(error.value) and "limits.toml" in str(error.value)


def test_missing_corners_file_is_a_read_error(tmp_path):
    with pytest.raises(lf.ReadError, match="limits: can't read"):
        lf.read_corners(tmp_path / "none.toml")


def test_corner_of_a_liberty(tmp_path):
    corners = lf.read_corners(LIMITS)
    assert lf.corner_of("any/isotap_ss_1p08V_125C.lib", corners, LIMITS).name == "ss_hot"
    with pytest.raises(lf.ReadError, match="lists a Liberty named nokit_tt.lib"):
        lf.corner_of("lib/nokit_tt.lib", corners, LIMITS)


@pytest.mark.parametrize("voltage,temperature,off", [
    (1.2000009, 25.0, False), (1.1999991, 25.0, False), (1.2, 25.0000009, False),
    (1.2000011, 25.0, True), (1.1999989, 25.0, True), (1.2, 24.9999989, True),
])
def test_off_corner_at_the_tolerance(tmp_path, voltage, temperature, off):
    path = edited(tmp_path, "  nom_voltage : 1.2;\n  nom_temperature : 25;",
                  f"  nom_voltage : {voltage};\n  nom_temperature : {temperature};")
    tt = lf.read_corners(LIMITS)[0]
    assert (lf.Liberty(path).off_corner(tt) is not None) == off


# --- Verilog and input states --------------------------------------------

def test_verilog_inputs_in_declaration_order(tmp_path):
    path = tmp_path / "x.v"
    path.write_text("// input Z; in a comment\nmodule x (Y, B, A);\n  output Y;\n  input B;\n"
                    "  input A; /* input C; */\nendmodule\n")
    assert lf.verilog_inputs(path, "x") == ["B", "A"]
    path.write_text("module x (input wire B, A, output Y);\nendmodule\n")
    assert lf.verilog_inputs(path, "x") == ["B", "A"]
    path.write_text("module x ();\nendmodule\n")
    assert lf.verilog_inputs(path, "x") == []
    assert lf.verilog_inputs(CASES / "cells" / "nand2_1" / "nand2_1.v", "nand2_1") == ["A", "B"]


@pytest.mark.parametrize("text,says", [
    ("module y (A);\n input A;\nendmodule\n", "expected one module x"),
    ("module x (A);\n inout A;\nendmodule\n", "inout pin"),
    ("module x (A);\n input [1:0] A;\nendmodule\n", "bus input"),
    ("module x (A);\n input A, A;\nendmodule\n", "input A declared twice"),
    ("module x (A);\n input 1A;\nendmodule\n", 'input "1A" not read'),
])
def test_verilog_that_is_not_read(tmp_path, text, says):
    path = tmp_path / "x.v"
    path.write_text(text)
    with pytest.raises(lf.ReadError, match=says):
        lf.verilog_inputs(path, "x")


def test_state_spellings():
    assert lf.parse_state("!A&B", ["A", "B"]) == "!A&B"
    assert lf.parse_state("B & !A", ["A", "B"]) == "!A&B"
    assert lf.parse_state("A' * B", ["A", "B"]) == "!A&B"
    assert lf.parse_state("!A B", ["A", "B"]) == "!A&B"
    assert lf.parse_state("!!A&B", ["A", "B"]) == "A&B"
    assert lf.all_states(["A", "B"]) == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert lf.all_states([]) == [""]
    for when in ("", "(A)", "A&", "&A", "A&&B", "A|B"):
        with pytest.raises(lf.WhenError):
            lf.parse_state(when, ["A", "B"])


# --- Cell lists -------------------------------------------------------------
def test_project_cell_lists_read():
    library = lf.read_library(REPO / "cells" / "library.tcl")
    assert library.decaps == {"decap4": "VDD", "decap8": "VDD", "biasdecap": "BIAS"}
    assert library.arrays == ["bias_array"] and "tap" in library.cells


@pytest.mark.parametrize("text,says", [
    (None, "couldn't read file"),
    ("set library_cells {a b}\nset library_arrays {}\nset library_decaps {b VDD}\n", None),
    ("set library_cells {a 9b}\nset library_arrays {}\nset library_decaps {}\n", '"9b" is no cell name'),
    ("set library_cells {a}\nset library_arrays {a}\nset library_decaps {}\n", "a cell named twice"),
    ("set library_cells {}\nset library_arrays {}\nset library_decaps {}\n", "library_cells is empty"),
])
def test_cell_lists_garbled(tmp_path, text, says):
    path = tmp_path / "library.tcl"
    if text is not None:
        path.write_text(text)
    if says is None:
        assert lf.read_library(path).decaps == {"b": "VDD"}
        return
    with pytest.raises(lf.ReadError, match=says):
        lf.read_library(path)
