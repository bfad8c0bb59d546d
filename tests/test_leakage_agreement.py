# ==========================================================================
# test_leakage_agreement.py   Leakage agreement check: limits and bad inputs
# ==========================================================================

import contextlib
import io
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "checks" / "leakage_agreement.py"
LIMITS = REPO / "signoff" / "isotap.limits.toml"
CASES = REPO / "tests" / "cases" / "liberty"
sys.path.insert(0, str(REPO / "checks"))
import leakage_agreement as la  # noqa: E402

# Corners: Liberty name, conditions
LIBNAME = {"tt": "isotap_tt_1p20V_25C.lib", "ss_hot": "isotap_ss_1p08V_125C.lib"}
NOM     = {"tt": (1.2, 25), "ss_hot": (1.08, 125)}
VERILOG = {cell: (CASES / "cells" / cell / f"{cell}.v").read_text()
           for cell in ("inv_1", "nand2_1", "tiehi", "tap")}

# Study power in pW by cell, corner and state; keep the figures round, so a deviation is exact.
STUDY = {
    ("inv_1", "tt"):       {"!A": 50.0, "A": 80.0},
    ("inv_1", "ss_hot"):   {"!A": 130.0, "A": 475.0},
    ("nand2_1", "tt"):     {"!A&!B": 47.2, "!A&B": 20.0, "A&!B": 38.3, "A&B": 90.0},
    ("nand2_1", "ss_hot"): {"!A&!B": 150.0, "!A&B": 100.0, "A&!B": 400.0, "A&B": 600.0},
    ("tiehi", "tt"):       {"": 32.0},
    ("tiehi", "ss_hot"):   {"": 7.6},
    ("tap", "tt"):         {"": 0.0},
    ("tap", "ss_hot"):     {"": 0.0},
}


# --- Inputs --------------------------------------------------------------

def study_csv(study=STUDY):
    lines = [",".join(la.CSV_HEADER)]
    for (cell, corner), states in study.items():
        for state, power in states.items():
            lines.append(f"{cell},{corner},{state},{power!r},{-power / 1.2!r},{power / 1.2!r},0,0")
    return "\n".join(lines) + "\n"


def entries_of(cell, corner, study=STUDY):
    """Liberty entries that agree with the study: (when or None, value) and the mean."""
    states = study[(cell, corner)]
    return {"entries": [(state or None, power) for state, power in states.items()],
            "total": sum(states.values()) / len(states)}


def cells_of(corner, study=STUDY):
    return {cell: entries_of(cell, at, study) for (cell, at) in study if at == corner}


def liberty(corner, cells=None, unit="1pW", nom=None):
    """Liberty of cells {name: {"entries": [(when, value)], "total": x}} amid other groups."""
    cells = cells_of(corner) if cells is None else cells
    voltage, temperature = nom or NOM[corner]
    out = [f"/* isotap {corner}, written for the test */",
           f"library (isotap_{corner}) {{",
           '  delay_model : "table_lookup" ;',
           f'  leakage_power_unit : "{unit}" ;',
           "  capacitive_load_unit (1, ff) ;",
           f"  nom_voltage : {voltage} ;",
           f"  nom_temperature : {temperature} ;",
           "  nom_process : 1 ;",
           "  lu_table_template (delay_7x7) {",
           "    variable_1 : input_net_transition ;",
           '    index_1 ("0.01, 0.05, \\',
           '              0.1") ;',
           "  }"]
    for name, cell in cells.items():
        out += [f"  cell ({name}) {{", "    area : 1.68 ;"]
        if cell.get("total") is not None:
            out.append(f"    cell_leakage_power : {cell['total']!r} ;")
        for when, value in cell["entries"]:
            out += ["    leakage_power () {", f"      value : {value!r} ;"]
            if when is not None:
                out.append(f'      when : "{when}" ;')
            out += ['      related_pg_pin : "VDD" ;', "    }"]
        out += ["    pin (Y) {", "      direction : output ;",
                '      timing () { values ("1, 2", \\', '        "3, 4") ; }', "    }", "  }"]
    out.append("}")
    return "\n".join(out) + "\n"


def setup(tmp_path, libraries, study=None, pending="", verilog=VERILOG, limits=LIMITS):
    """Write the inputs; libraries is {corner: text}. Return the check's arguments."""
    # Verilog, study, pending
    for cell, text in verilog.items():
        (tmp_path / "cells" / cell).mkdir(parents=True, exist_ok=True)
        (tmp_path / "cells" / cell / f"{cell}.v").write_text(text)
    (tmp_path / "leakage.csv").write_text(study_csv() if study is None else study)
    (tmp_path / "pending").write_text(pending)
    # One Liberty per corner
    paths = []
    for corner, text in libraries.items():
        path = tmp_path / "lib" / LIBNAME[corner]
        path.parent.mkdir(exist_ok=True)
        path.write_text(text)
        paths.append(str(path))
    return ["--study", str(tmp_path / "leakage.csv"), "--pending", str(tmp_path / "pending"),
            "--verilog-dir", str(tmp_path / "cells"), "--limits", str(limits), *paths]


def check(args):
    """The check in this process: exit code, stdout, stderr."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = la.main(args)
    return code, out.getvalue(), err.getvalue()


def cli(args):
    result = subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def with_entry(corner, cell, when, factor=None, value=None, total=None):
    """The agreeing Liberty of corner with one entry of cell changed."""
    cells = cells_of(corner)
    cells[cell]["entries"] = [(w, (value if value is not None else v * factor) if w == when else v)
                              for w, v in cells[cell]["entries"]]
    if total is not None:
        cells[cell]["total"] = total
    return liberty(corner, cells)


def last(out):
    return out.strip().splitlines()[-1]


# --- Entry point ---------------------------------------------------------

def test_script_exit_codes(tmp_path):
    code, out, err = cli(setup(tmp_path, {"tt": liberty("tt"), "ss_hot": liberty("ss_hot")}))
    assert code == 0, out + err
    code, out, _ = cli(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "A", 2.0)}))
    assert code == 1 and "FAIL inv_1 tt A" in out
    code, out, err = cli(setup(tmp_path, {"tt": liberty("tt")}, limits=tmp_path / "none.toml"))
    assert code == 2 and out == "" and "limits: can't read" in err


def test_help_states_the_rules():
    code, out, _ = cli(["--help"])
    assert code == 0
    assert "factor of 2" in out and "beyond 20%" in out and "Exit 2" in out


# --- Agreement -----------------------------------------------------------

def test_agreeing_liberty_passes(tmp_path):
    code, out, err = check(setup(tmp_path, {"tt": liberty("tt"), "ss_hot": liberty("ss_hot")}))
    assert code == 0, out + err
    assert "leakage agreement: ok nand2_1 tt (4 states, and cell_leakage_power)" in out
    assert "leakage agreement: ok tiehi ss_hot (no input: 1 entry without when" in out
    # 2 corners x 12 entries
    assert last(out) == ("leakage agreement: worst deviation 0.0% (inv_1 tt !A), 24 entries, "
                         "0 failed, 0 listed")


def test_doubled_entry_fails(tmp_path):
    code, out, _ = check(setup(tmp_path, {"tt": with_entry("tt", "nand2_1", "A&B", 2.0)}))
    assert code == 1
    assert ("leakage agreement: FAIL nand2_1 tt A&B: liberty 180 pW, study 90 pW, +100.0% "
            "(a factor of 2 fails, listed or not)") in out
    assert "worst deviation 100.0% (nand2_1 tt A&B)" in last(out)


def test_halved_entry_fails(tmp_path):
    code, out, _ = check(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "A", 0.5)}))
    assert code == 1
    assert "FAIL inv_1 tt A: liberty 40 pW, study 80 pW, -50.0% (a factor of 2" in out


def test_doubled_entry_fails_even_when_listed(tmp_path):
    pending = "plan:leakage:nand2_1/tt/A&B  the B input's gate current (test)\n"
    code, out, _ = check(setup(tmp_path, {"tt": with_entry("tt", "nand2_1", "A&B", 2.0)},
                               pending=pending))
    assert code == 1
    assert "FAIL nand2_1 tt A&B" in out and "factor of 2" in out


def test_nearly_doubled_fails_by_the_bar(tmp_path):
    code, out, _ = check(setup(tmp_path, {"tt": with_entry("tt", "nand2_1", "A&B", 1.99)}))
    assert code == 1
    assert ("FAIL nand2_1 tt A&B: liberty 179.1 pW, study 90 pW, +99.0% (beyond 20%, not "
            "listed in pending as plan:leakage:nand2_1/tt/A&B)") in out


def test_nearly_doubled_is_listable(tmp_path):
    pending = "# test\nplan:leakage:nand2_1/tt/A&B  the B input's gate current (test)\n"
    code, out, _ = check(setup(tmp_path, {"tt": with_entry("tt", "nand2_1", "A&B", 1.99)},
                               pending=pending))
    assert code == 0, out
    assert ("LISTED nand2_1 tt A&B: liberty 179.1 pW, study 90 pW, +99.0% "
            "(plan:leakage:nand2_1/tt/A&B: the B input's gate current (test))") in out
    assert last(out).endswith("0 failed, 1 listed")


def test_halved_is_not_listable(tmp_path):
    pending = "plan:leakage:inv_1/tt/A  test\n"
    code, out, _ = check(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "A", 0.5)},
                               pending=pending))
    assert code == 1
    assert "FAIL inv_1 tt A: liberty 40 pW, study 80 pW, -50.0% (a factor of 2" in out


def test_nearly_halved_is_listed_not_a_factor_of_two(tmp_path):
    # Ratio 0.501, inside 0.5
    pending = "plan:leakage:inv_1/tt/A  the A input's gate current (test)\n"
    code, out, _ = check(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "A", value=40.08)},
                               pending=pending))
    assert code == 0, out
    assert ("LISTED inv_1 tt A: liberty 40.08 pW, study 80 pW, -49.9% "
            "(plan:leakage:inv_1/tt/A: the A input's gate current (test))") in out
    assert "factor of 2" not in out


@pytest.mark.parametrize("value", [60.0, 40.0])
def test_twenty_percent_passes(tmp_path, value):
    # Exactly 20% off 50 pW
    code, out, _ = check(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "!A", value=value)}))
    assert code == 0, out
    assert "worst deviation 20.0% (inv_1 tt !A)" in last(out)


@pytest.mark.parametrize("value,shown", [(60.05, "+20.1%"), (39.95, "-20.1%")])
def test_just_past_twenty_percent_fails(tmp_path, value, shown):
    code, out, _ = check(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "!A", value=value)}))
    assert code == 1
    assert f"FAIL inv_1 tt !A: liberty {value:g} pW, study 50 pW, {shown} (beyond 20%" in out


def test_listed_twenty_five_percent_passes_as_listed(tmp_path):
    pending = "plan:leakage:inv_1/ss_hot/A\tthe ss model's junction tail (test)\n"
    code, out, _ = check(setup(tmp_path, {"ss_hot": with_entry("ss_hot", "inv_1", "A", 1.25)},
                               pending=pending))
    assert code == 0, out
    assert ("leakage agreement: LISTED inv_1 ss_hot A: liberty 593.75 pW, study 475 pW, +25.0% "
            "(plan:leakage:inv_1/ss_hot/A: the ss model's junction tail (test))") in out
    assert "worst deviation 25.0% (inv_1 ss_hot A)" in last(out)


def test_listed_entry_of_another_state_does_not_cover(tmp_path):
    pending = "plan:leakage:inv_1/tt/!A  test\n"
    code, out, _ = check(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "A", 1.25)},
                               pending=pending))
    assert code == 1
    assert "note: plan:leakage:inv_1/tt/!A (pending line 1) lists no entry beyond 20%" in out


@pytest.mark.parametrize("first", ["inv_1", "nand2_1"])
def test_worst_is_the_larger_in_both_orders(tmp_path, first):
    # inv_1 +10%, nand2_1 -15%
    cells = {c: entries_of(c, "tt") for c in (first, "inv_1", "nand2_1", "tiehi", "tap")}
    cells["inv_1"]["entries"] = [("!A", 55.0), ("A", 80.0)]
    cells["nand2_1"]["entries"] = [(w, 17.0 if w == "!A&B" else v)
                                   for w, v in cells["nand2_1"]["entries"]]
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 0, out
    assert "worst deviation 15.0% (nand2_1 tt !A&B)" in last(out)


@pytest.mark.parametrize("order", [(1.1, 0.85), (0.85, 1.1)])
def test_worst_within_one_cell_both_orders(tmp_path, order):
    cells = cells_of("tt")
    cells["inv_1"]["entries"] = [("!A", 50.0 * order[0]), ("A", 80.0 * order[1])]
    cells["inv_1"]["total"] = (50.0 * order[0] + 80.0 * order[1]) / 2
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 0, out
    where = "inv_1 tt A" if order[1] < order[0] else "inv_1 tt !A"
    assert f"worst deviation 15.0% ({where})" in last(out)


def test_doubled_cell_leakage_power_fails(tmp_path):
    mean = sum(STUDY[("nand2_1", "tt")].values()) / 4
    code, out, _ = check(setup(tmp_path, {"tt": with_entry("tt", "nand2_1", None,
                                                           total=2 * mean)}))
    assert code == 1
    assert "FAIL nand2_1 tt cell_leakage_power: liberty 97.75 pW, study 48.875 pW, +100.0%" in out


def test_missing_cell_leakage_power_fails(tmp_path):
    cells = cells_of("tt")
    cells["inv_1"]["total"] = None
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert "FAIL inv_1 tt: no cell_leakage_power" in out


# --- States --------------------------------------------------------------

def test_missing_state_fails(tmp_path):
    cells = cells_of("tt")
    cells["nand2_1"]["entries"] = [e for e in cells["nand2_1"]["entries"] if e[0] != "A&!B"]
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert "FAIL nand2_1 tt: no leakage_power for state A&!B" in out


def test_duplicate_state_fails(tmp_path):
    cells = cells_of("tt")
    cells["inv_1"]["entries"].append(("A", 80.0))
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert "FAIL inv_1 tt: two leakage_power groups for state A (leakage_power 2, 3)" in out


@pytest.mark.parametrize("when,why", [
    ("A&C", "pin C is no input"),
    ("A", "not a full state: no B"),
    ("A|B", '"A|B" is not a product of input literals'),
    ("A&!A&B", "pin A appears twice"),
    ("A&", '"A&" is not a product of input literals'),
])
def test_unknown_state_fails(tmp_path, when, why):
    cells = cells_of("tt")
    cells["nand2_1"]["entries"].append((when, 10.0))
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert f'FAIL nand2_1 tt: leakage_power 5 when "{when}": {why}' in out


def test_states_in_another_order_match(tmp_path):
    cells = cells_of("tt")
    spelled = {"!A&!B": "!B & !A", "!A&B": "B*!A", "A&!B": "A B'", "A&B": "B&A"}
    cells["nand2_1"]["entries"] = [(spelled[w], v) for w, v in cells["nand2_1"]["entries"]]
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 0, out
    assert "ok nand2_1 tt (4 states" in out


def test_no_input_cell_with_when_fails(tmp_path):
    cells = cells_of("tt")
    cells["tiehi"]["entries"] = [("HI", 32.0)]
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert 'FAIL tiehi tt: leakage_power 1 has when "HI", but tiehi has no input' in out
    assert "FAIL tiehi tt: no leakage_power for the cell (without when)" in out


def test_no_input_cell_with_two_entries_fails(tmp_path):
    cells = cells_of("tt")
    cells["tiehi"]["entries"] = [(None, 32.0), (None, 32.0)]
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert "FAIL tiehi tt: two leakage_power groups for state (no when)" in out


def test_input_cell_entry_without_when_fails(tmp_path):
    cells = cells_of("tt")
    cells["inv_1"]["entries"].append((None, 65.0))
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert "FAIL inv_1 tt: leakage_power 3 has no when, but inv_1 has inputs A" in out


def test_study_cell_missing_from_liberty_fails(tmp_path):
    cells = cells_of("tt")
    del cells["tiehi"]
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert "cell tiehi of the study at corner tt is not in the Liberty" in out


# --- Values --------------------------------------------------------------

@pytest.mark.parametrize("value,agrees", [(0.0099, True), (0.0101, False)])
def test_floor_at_zero(tmp_path, value, agrees):
    # Put the tap just inside and outside the floor: it leaks nothing in the study, so
    # 0.0099 pW agrees and 0.0101 pW is infinitely off.
    cells = cells_of("tt")
    cells["tap"] = {"entries": [(None, value)], "total": value}
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == (0 if agrees else 1), out
    if not agrees:
        assert f"FAIL tap tt -: liberty {value:g} pW, study 0 pW, inf (a factor of 2" in out


@pytest.mark.parametrize("value,verdict", [
    (0.0299, None),                            # 0.0099 above: agrees, though +49.5%
    (0.0301, "+50.5% (beyond 20%, not listed"),  # 0.0101 above: by ratio
    (0.0101, None),                            # 0.0099 below: agrees, though -49.5%
    (0.0099, "-50.5% (a factor of 2 fails"),     # 0.0101 below: by ratio, 0.495
])
def test_floor_at_a_tiny_value(tmp_path, value, verdict):
    study = {**STUDY, ("tap", "tt"): {"": 0.02}}
    cells = cells_of("tt", study)
    cells["tap"] = {"entries": [(None, value)], "total": value}
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells)}, study=study_csv(study)))
    assert code == (0 if verdict is None else 1), out
    if verdict:
        assert f"FAIL tap tt -: liberty {value:g} pW, study 0.02 pW, {verdict}" in out
    else:
        assert "ok tap tt" in out


def test_worst_is_a_real_cell_and_keeps_its_digits(tmp_path):
    # Expect 0.0008%, not 0.0%; the tap's 0.005 pW against 0 agrees within the floor and is
    # no measure of agreement, so it is never the worst.
    cells = cells_of("tt")
    cells["inv_1"] = {"entries": [("!A", 50.0004), ("A", 80.0)], "total": 65.0}
    cells["tap"] = {"entries": [(None, 0.005)], "total": 0.005}
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 0, out
    assert "worst deviation 0.0008% (inv_1 tt !A)" in last(out)


def test_negative_liberty_leakage_fails(tmp_path):
    code, out, _ = check(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "A", value=-80.0)}))
    assert code == 1
    assert "FAIL inv_1 tt A: liberty leakage -80 pW is negative or not finite" in out


def test_negative_study_leakage_fails(tmp_path):
    study = {**STUDY, ("inv_1", "tt"): {"!A": 50.0, "A": -80.0}}
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt")}, study=study_csv(study)))
    assert code == 1
    assert "FAIL inv_1 tt A: study leakage -80 pW is negative or not finite" in out


def test_nan_liberty_leakage_fails(tmp_path):
    code, out, _ = check(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "A",
                                                           value=float("nan"))}))
    assert code == 1
    assert "liberty leakage nan pW is negative or not finite" in out


def test_power_unit_is_applied(tmp_path):
    cells = cells_of("tt")
    for cell in cells.values():
        cell["entries"] = [(w, v / 1000) for w, v in cell["entries"]]
        cell["total"] = cell["total"] / 1000
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells, unit="1nW")}))
    assert code == 0, out
    # Same numbers as pW
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", cells, unit="1pW")}))
    assert code == 1


def test_liberty_of_another_corner_fails(tmp_path):
    # tt name, ss_hot conditions
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", nom=(1.08, 125))}))
    assert code == 1
    assert "are not corner tt's 1.2 V, 25 C" in out


@pytest.mark.parametrize("nom,agrees", [
    ((1.2000009, 25), True), ((1.1999991, 25), True),
    ((1.2000011, 25), False), ((1.1999989, 25), False),
    ((1.2, 25.0000009), True), ((1.2, 24.9999991), True),
    ((1.2, 25.0000011), False), ((1.2, 24.9999989), False),
])
def test_nominal_conditions_at_their_tolerance(tmp_path, nom, agrees):
    # 1e-6 tolerance: rounding only
    code, out, _ = check(setup(tmp_path, {"tt": liberty("tt", nom=nom)}))
    assert code == (0 if agrees else 1), out
    assert ("are not corner tt's 1.2 V, 25 C" in out) != agrees


# --- Unreadable inputs ---------------------------------------------------

def test_missing_study_exits_2(tmp_path):
    args = setup(tmp_path, {"tt": liberty("tt")})
    os.remove(tmp_path / "leakage.csv")
    code, out, err = check(args)
    assert code == 2 and out == ""
    assert "leakage.csv: study: can't read" in err


def test_missing_pending_exits_2(tmp_path):
    args = setup(tmp_path, {"tt": liberty("tt")})
    os.remove(tmp_path / "pending")
    code, _, err = check(args)
    assert code == 2 and "pending: can't read" in err


def test_pending_row_without_reason_exits_2(tmp_path):
    code, _, err = check(setup(tmp_path, {"tt": liberty("tt")},
                               pending="plan:leakage:inv_1/tt/A\n"))
    assert code == 2
    assert "plan:leakage:inv_1/tt/A listed without its reason" in err


@pytest.mark.parametrize("limits,says", [
    ("none.toml", "limits: can't read (FileNotFoundError)"),
    (CASES / "limits_garbled.toml", "limits: "),
    (CASES / "limits_no_vdd.toml", "corner tt vdd: \"high\" is not a number"),
])
def test_missing_or_garbled_limits_exits_2(tmp_path, limits, says):
    code, out, err = check(setup(tmp_path, {"tt": liberty("tt")}, limits=tmp_path / limits))
    assert code == 2 and out == "", out
    assert says in err and str(limits) in err


@pytest.mark.parametrize("old,new,says", [
    # Syntax at the parser's line, for these three the file's last (87, 89, 88)
    ("  }\n}\n", "  }\n", "lib:87: Liberty syntax"),
    ("}\n", "}\n}\n", "lib:89: Liberty syntax"),
    (" */\nlibrary", "\nlibrary", "lib:88: Liberty syntax"),
    ("      value : 80.0 ;\n", "      value : 80.0, 1 ;\n", "lib:23: Liberty syntax"),
    # Values kept as text
    ("      value : 80.0 ;\n", "", "cell inv_1 leakage_power 2: leakage_power has no value"),
    ("      value : 80.0 ;\n", "      value : 8O.0 ;\n",
     'cell inv_1 leakage_power 2 value: "8O.0" is not a number'),
    ("      value : 80.0 ;\n", "      value : ;\n",
     'cell inv_1 leakage_power 2 value: ";" is not a number'),
    ("    cell_leakage_power : 65.0 ;\n", "    cell_leakage_power : zz ;\n",
     'cell inv_1 cell_leakage_power: "zz" is not a number'),
    ("    cell_leakage_power : 65.0 ;\n", "    cell_leakage_power : 65pW ;\n",
     'cell inv_1 cell_leakage_power: "65.0pW" is not a number'),
    ("      value : 80.0 ;\n", "      value : 80.0 ;\n      value : 80.0 ;\n",
     "cell inv_1 leakage_power 2: value given twice"),
    ("  nom_voltage : 1.2 ;\n", "", "library: library has no nom_voltage"),
    ("  nom_voltage : 1.2 ;\n", "  nom_voltage : inf ;\n", "nom_voltage: inf is not finite"),
    ('  leakage_power_unit : "1pW" ;\n', '  leakage_power_unit : "1pJ" ;\n',
     'leakage_power_unit "1pJ" not read'),
    ("      direction : output ;\n",
     "      direction : output ;\n      leakage_power () { value : 1 ; }\n",
     "leakage_power inside pin"),
])
def test_garbled_liberty_exits_2(tmp_path, old, new, says):
    text = liberty("tt")
    assert old in text
    code, out, err = check(setup(tmp_path, {"tt": text.replace(old, new, 1)}))
    assert code == 2, out
    assert says in err and LIBNAME["tt"] in err


def test_missing_semicolon_reads_as_opensta_reads_it(tmp_path):
    # liberty-parser, like OpenSTA, takes a simple attribute's value up to the line's end.
    text = liberty("tt").replace("      value : 80.0 ;\n", "      value : 80.0\n", 1)
    code, out, _ = check(setup(tmp_path, {"tt": text}))
    assert code == 0, out
    assert "ok inv_1 tt (2 states, and cell_leakage_power)" in out


def test_liberty_with_no_cell_exits_2(tmp_path):
    code, _, err = check(setup(tmp_path, {"tt": liberty("tt", {})}))
    assert code == 2 and "library holds no cell" in err


def test_liberty_cell_absent_from_study_exits_2(tmp_path):
    study = {k: v for k, v in STUDY.items() if k != ("nand2_1", "tt")}
    code, _, err = check(setup(tmp_path, {"tt": liberty("tt")}, study=study_csv(study)))
    assert code == 2
    assert "cell nand2_1 absent from the study at corner tt" in err


def test_study_state_missing_exits_2(tmp_path):
    study = {**STUDY, ("nand2_1", "tt"): {"!A&!B": 47.2, "!A&B": 20.0, "A&!B": 38.3}}
    code, _, err = check(setup(tmp_path, {"tt": liberty("tt")}, study=study_csv(study)))
    assert code == 2
    assert 'nand2_1 tt: state "A&B" absent from the study' in err


@pytest.mark.parametrize("edit,says", [
    (lambda t: t.replace("inv_1,tt,A,80.0", "inv_1,tt,A,eighty", 1), "is not a number"),
    (lambda t: t.replace("inv_1,tt,A,80.0,", "inv_1,tt,A,80.0,,", 1), "9 fields"),
    (lambda t: t.replace("cell,corner", "cell;corner", 1), "header"),
    (lambda t: t.replace("inv_1,tt,A,", "inv_1,nokit,A,", 1), "at corner \"nokit\""),
    (lambda t: t + "inv_1,tt,A,80.0,0,0,0,0\n", "given twice"),
    (lambda t: t.replace("inv_1,tt,A,", "inv_1,tt,C,", 1), "no state of inv_1's inputs"),
])
def test_garbled_study_exits_2(tmp_path, edit, says):
    code, _, err = check(setup(tmp_path, {"tt": liberty("tt")}, study=edit(study_csv())))
    assert code == 2
    assert says in err


def test_missing_verilog_exits_2(tmp_path):
    verilog = {k: v for k, v in VERILOG.items() if k != "nand2_1"}
    code, _, err = check(setup(tmp_path, {"tt": liberty("tt")}, verilog=verilog))
    assert code == 2
    assert "nand2_1.v: Verilog: can't read" in err


def test_bus_input_exits_2(tmp_path):
    verilog = dict(VERILOG, inv_1="module inv_1 (Y, A);\n output Y;\n input [1:0] A;\nendmodule\n")
    code, _, err = check(setup(tmp_path, {"tt": liberty("tt")}, verilog=verilog))
    assert code == 2 and "bus input" in err


def test_liberty_of_no_corner_exits_2(tmp_path):
    args = setup(tmp_path, {"tt": liberty("tt")})
    other = tmp_path / "lib" / "nokit_tt.lib"
    os.rename(args[-1], other)
    code, _, err = check(args[:-1] + [str(other)])
    assert code == 2
    assert "lists a Liberty named nokit_tt.lib" in err
